# Table of the tolerance test: quiet conversions at the decks' setting and one decade tighter

source [file join [file dirname [file normalize [info script]]] read_codes.tcl]

namespace eval tolerance {
    variable corners {typical slow_cold fast_hot}
    variable benches {quiet quiet_tight}
    variable vref 0.9
}

# Effort figures from the rusage lines of one run log
proc tolerance::effort {path} {
    set text [read_codes::read_text $path]
    set figures [dict create]
    foreach {key pattern} {
        points {Transient timepoints = (\d+)}
        rejected {Rejected timepoints = (\d+)}
        iterations {Transient iterations = (\d+)}
        cpu_s {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        memory_mb {Maximum ngspice program size = +([0-9.]+) MB}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path has no line matching '$pattern'"
        }
        dict set figures $key $value
    }
    return $figures
}

# Simulator options of one run as ngspice applies them, and its digital supply. The
# netlist's .options come first and a control section's option lines replace them,
# wherever they stand in the deck.
proc tolerance::deck_settings {path} {
    set netlist {}
    set control {}
    set inside 0
    set vddd ""
    foreach line [split [read_codes::read_text $path] "\n"] {
        set line [string trim $line]
        if {[string match -nocase .control* $line]} {
            set inside 1
        } elseif {[string match -nocase .endc* $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^options?\s+(.*)$} $line -> words]} {
            lappend control {*}$words
        } elseif {!$inside && [regexp -nocase {^\.options?\s+(.*)$} $line -> words]} {
            lappend netlist {*}$words
        }
        regexp {^\.param\s+vddd\s*=\s*([0-9.]+)} $line -> vddd
    }
    set options [dict create]
    foreach word [concat $netlist $control] {
        set key [string tolower [lindex [split $word =] 0]]
        if {$key ne "seed"} {
            dict set options $key $word
        }
    }
    if {[dict size $options] == 0} {
        error "$path sets no simulator options"
    }
    if {$vddd eq ""} {
        error "$path gives no vddd"
    }
    return [list [join [dict values $options] " "] $vddd]
}

# One run: its codes, effort and setting
proc tolerance::run {folder} {
    variable vref
    lassign [deck_settings [file join $folder run.sp]] setting vddd
    set codes {}
    foreach record [read_codes::conversions [file join $folder conversions.dat] $vref $vddd] {
        lappend codes [dict get $record code]
    }
    if {$codes eq {}} {
        error "$folder holds no conversion"
    }
    set result [effort [file join $folder run.log]]
    dict set result codes $codes
    dict set result setting $setting
    return $result
}

# A corner passes when the quiet run gives one code and the tighter run the same codes.
# Runs of unequal length are held to the conversions they share, and say so.
proc tolerance::verdict {quiet tight} {
    set codes [dict get $quiet codes]
    set tighter [dict get $tight codes]
    if {[llength [lsort -unique $codes]] != 1} {
        return "fails, the codes differ"
    }
    set shared [expr {min([llength $codes], [llength $tighter])}]
    if {[lrange $codes 0 $shared-1] ne [lrange $tighter 0 $shared-1]} {
        return "fails, the tighter setting changes the codes"
    }
    if {$shared < max([llength $codes], [llength $tighter])} {
        return "passes on the $shared conversions both runs made"
    }
    return "passes"
}

proc tolerance::table {root label} {
    variable corners
    variable benches
    set lines [list "# Tolerance test" ""]
    lappend lines "Five quiet conversions of a normal-range input half an LSB above the 511/512\
        transition, at each corner, with the simulator setting of the whole-converter decks\
        (bench quiet) and with reltol one decade tighter (bench quiet_tight).\
        A corner passes when the quiet run gives one code and the tighter run the same five. Run: $label." ""
    lappend lines "| corner | bench | setting | codes | time points | rejected | iterations | CPU s | CPU s a conversion | peak MB |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    set verdicts {}
    set failed 0
    foreach corner $corners {
        set runs [dict create]
        set missing {}
        foreach bench $benches {
            if {[catch {run [file join $root $bench spec $bench $corner]} result]} {
                lappend missing $bench
                lappend lines "| $corner | $bench | no result: $result |||||||"
                continue
            }
            dict set runs $bench $result
            set count [llength [dict get $result codes]]
            lappend lines [format "| %s | %s | %s | %s | %d | %d | %d | %.0f | %.0f | %.0f |" \
                $corner $bench [dict get $result setting] [join [dict get $result codes] ", "] \
                [dict get $result points] [dict get $result rejected] [dict get $result iterations] \
                [dict get $result cpu_s] [expr {[dict get $result cpu_s] / $count}] \
                [dict get $result memory_mb]]
        }
        if {$missing ne {}} {
            set verdict "fails, no result from [join $missing { and }]"
        } else {
            set verdict [verdict [dict get $runs quiet] [dict get $runs quiet_tight]]
        }
        if {![string match passes* $verdict]} {
            set failed 1
        }
        lappend verdicts "- $corner: $verdict"
    }
    lappend lines "" {*}$verdicts
    return [list [join $lines "\n"] $failed]
}

proc tolerance::main {arguments} {
    set options [dict create --root "" --out "" --label ""]
    if {[llength $arguments] % 2} {
        error "usage: tolerance_table.tcl --root FOLDER --out FILE --label TEXT"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "$key is not given"
        }
    }
    lassign [table [dict get $options --root] [dict get $options --label]] text failed
    set channel [open [dict get $options --out] w]
    puts $channel $text
    close $channel
    puts $text
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tolerance::main $::argv} result]} {
        puts stderr "tolerance_table: $result"
        exit 1
    }
    exit $result
}
