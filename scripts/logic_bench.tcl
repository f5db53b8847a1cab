#!/usr/bin/env tclsh
# logic bench: the self-checking bench around plumsar_model and the reset test on the routed sar_logic

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable params tests/cases/model_ideal.params
    variable netlist build/flow/sar_logic.v
    variable layout build/flow/sar_logic.gds
    # start, range and comp held through and after reset
    variable held {{0 0 0} {1 1 1} {0 1 0} {1 0 1}}
}

proc logic_bench::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One figure of a testbench's output
# The name must stand on exactly one line as "name = integer".
proc logic_bench::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)\\s*\$" $line -> value]} {
            error "unparsed line: '[string trim $line]'"
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "no $name in the output"
    }
    if {[llength $found] > 1} {
        error "$name printed [llength $found] times"
    }
    return [scan [lindex $found 0] %d]
}

proc logic_bench::simulate {vvp log args} {
    if {[catch {exec vvp -n $vvp {*}$args > $log 2>@1} message]} {
        error "vvp failed, see $log: [lindex [split [read_text $log] \n] 0]"
    }
    return [read_text $log]
}

proc logic_bench::compile {vvp args} {
    if {[catch {exec iverilog -g2012 -Wno-timescale -o $vvp {*}$args 2>@1} message]} {
        error "iverilog failed: $message"
    }
}

# Failed checks and checked conversions around the model
proc logic_bench::conversions {work params} {
    variable root
    set vvp [file join $work conversions.vvp]
    compile $vvp -I[file join $root benches model] [file join $root benches logic conversions_tb.sv] \
        [file join $root rtl plumsar_model.sv] [file join $root rtl sar_logic.sv]
    set text [simulate $vvp [file join $work conversions.log] +model_params=$params]
    return [list [figure $text failures] [figure $text checks]]
}

# Most unknown output bits after reset over the held inputs
proc logic_bench::unknowns {work netlist} {
    variable root
    variable held
    global env
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set vvp [file join $work reset.vvp]
    compile $vvp -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $root benches logic reset_tb.sv] $netlist \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]
    set worst 0
    foreach setting $held {
        lassign $setting start range comp
        set text [simulate $vvp [file join $work reset_$start$range$comp.log] \
            +start=$start +range=$range +comp=$comp]
        set count [figure $text unknowns]
        if {$count > $worst} {
            set worst $count
        }
    }
    return $worst
}

proc logic_bench::main {argv} {
    variable root
    variable params
    variable netlist
    variable layout
    global env
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
    foreach {option value} $argv {
        switch -- $option {
            --work {set work $value}
            default {error "unknown option $option"}
        }
    }
    file mkdir $work

    # The reset test runs on the routed netlist of the RTL in this tree, which
    # make builds before the sign-off; a run older than the RTL is refused.
    cd $root
    if {![file isfile $layout] || [catch {exec make -s -q $layout}]} {
        error "the routed logic is missing or older than its sources; run make $layout"
    }

    lassign [conversions $work [file join $root $params]] failures checks
    set unknown [unknowns $work [file join $root $netlist]]
    puts "failures = $failures"
    puts "checks = $checks"
    puts "unknowns = $unknown"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {logic_bench::main $argv} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
