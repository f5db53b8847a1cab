#!/usr/bin/env tclsh
# OpenROAD flow of sar_logic and its sign-off figures

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable checks {setup max hold min}
    variable cores 2
}

# Report sections
# Each "### title" line opens a section; every title must be new.
proc flow::sections {text} {
    set found {}
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^### (.+)$} $line -> next]} {
            set title [string trim $next]
            if {[dict exists $found $title]} {
                error "section '$title' appears twice"
            }
            dict set found $title {}
        } elseif {$title ne ""} {
            dict append found $title "$line\n"
        } elseif {[string trim $line] ne ""} {
            error "text before the first section: '[string trim $line]'"
        }
    }
    return $found
}

proc flow::section {sections title} {
    if {![dict exists $sections $title]} {
        error "no section '$title' in the report"
    }
    return [dict get $sections $title]
}

# Worst slack of one report_checks section
# Every path must be of the section's corner and delay type, and a slack's
# sign must agree with its MET or VIOLATED.
proc flow::worst_slack {body corner delay} {
    set worst ""
    set paths 0
    foreach line [split $body \n] {
        if {[regexp {^Corner:\s*(\S+)\s*$} $line -> seen] && $seen ne $corner} {
            error "a path of corner $seen in the $corner section"
        }
        if {[regexp {^Path Type:\s*(\S+)\s*$} $line -> seen] && $seen ne $delay} {
            error "a $seen path in a $delay section"
        }
        if {![string match *slack* $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]} {
            error "unparsed slack line: '[string trim $line]'"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "slack is not a number: '$value'"
        }
        if {($state eq "MET") != ($value >= 0)} {
            error "slack $value marked $state"
        }
        incr paths
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$paths == 0} {
        error "no slack in the $corner $delay section"
    }
    return $worst
}

# Routing violations in the detailed router's report
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs:|bbox = \()} $line]} {
            error "unparsed line in the routing report: '[string trim $line]'"
        }
    }
    return $count
}

proc flow::antenna_count {body} {
    set found [regexp -all -inline -line {^antenna violations: (\S*)\s*$} $body]
    if {[llength $found] != 2} {
        error "expected one antenna line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} {
        error "antenna count is not a count: '$value'"
    }
    return $value
}

# Figures from the timing report and the routing report
proc flow::figures {report drc} {
    variable corners
    variable checks
    set sections [sections $report]
    set figures {}
    foreach corner $corners {
        foreach {check delay} $checks {
            set body [section $sections "$check $corner"]
            dict set figures ${check}_slack_${corner}_ns [worst_slack $body $corner $delay]
        }
        set body [section $sections "comp hold $corner"]
        dict set figures comp_hold_slack_${corner}_ns [worst_slack $body $corner min]
    }
    set unconstrained [string trim [section $sections unconstrained]]
    if {$unconstrained ne ""} {
        error "check_setup: [lindex [split $unconstrained \n] 0]"
    }
    set routing [drc_count $drc]
    set antenna [antenna_count [section $sections antenna]]
    dict set figures drc_violations $routing
    dict set figures antenna_violations $antenna
    dict set figures violations [expr {$routing + $antenna}]
    return $figures
}

# Constraints as the routed design carries them
# The flow rewrites the SDC at each step, so the clock and the derate are read
# back from the final one.
proc flow::check_sdc {text} {
    if {![regexp -line {^create_clock -name clk -period (\S+) -waveform \{(\S+) (\S+)\}} $text -> period rise fall]} {
        error "no clk with a waveform in the final SDC"
    }
    if {$period != 62.5 || $rise != 0 || $fall != 28.125} {
        error "clk is $period ns with edges $rise and $fall"
    }
    foreach {side factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$side (\\S+)\\s*\$" $text -> value]} {
            error "no $side derate in the final SDC"
        }
        if {$value != $factor} {
            error "$side derate is $value"
        }
    }
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Stock flow
# A finished run is never reused: the work folder is cleared first, so a
# figure always comes from this run's layout.
proc flow::run {work} {
    variable root
    variable cores
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    file mkdir $work
    set work [file normalize $work]
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set report [file join $work timing.rpt]
    file delete $report
    set make [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores]
    set log [file join $work flow.log]
    set start [clock milliseconds]
    foreach step [list finish [list run RUN_SCRIPT=[file join $root flow report.tcl] FLOW_REPORT=$report]] {
        if {[catch {exec {*}$make {*}$step >>& $log} message]} {
            error "make $step failed ($message); see $log"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    check_sdc [read_text [file join $work results sky130hd sar_logic base 6_final.sdc]]
    set drc [file join $work reports sky130hd sar_logic base 5_route_drc.rpt]
    return [list $report $drc $seconds]
}

proc flow::main {argv} {
    set work build/flow
    set report ""
    set drc ""
    foreach {option value} $argv {
        switch -- $option {
            --work {set work $value}
            --report {set report $value}
            --drc {set drc $value}
            default {error "usage: flow.tcl \[--work DIR\] | --report TIMING --drc ROUTING"}
        }
    }
    if {[llength $argv] % 2} {
        error "usage: flow.tcl \[--work DIR\] | --report TIMING --drc ROUTING"
    }
    set seconds ""
    if {$report eq "" && $drc eq ""} {
        lassign [run $work] report drc seconds
    } elseif {$report eq "" || $drc eq ""} {
        error "--report and --drc go together"
    }
    set figures [figures [read_text $report] [read_text $drc]]
    if {$seconds ne ""} {
        dict set figures run_time_s [format %.0f $seconds]
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
