# Tests of the tolerance test's table

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts tolerance_table.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tolerance_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# wrdata table of quiet normal-range conversions of 0.88 mV, one a microsecond
proc write_codes {path codes} {
    set vddd 1.8
    set start 125e-9
    set count [llength $codes]
    set channel [open $path w]
    puts $channel "time v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4)\
        v(data3) v(data2) v(data1) v(data0) v(inp_src) v(inn_src) v(range_src)"
    for {set step 0} {$step * 2.5e-9 <= $start + 1000e-9 * $count + 20e-9} {incr step} {
        set t [expr {$step * 2.5e-9}]
        set done 0.0
        set shown 0
        for {set index 0} {$index < $count} {incr index} {
            set since [expr {$t - $start - 1000e-9 * $index}]
            if {$since >= 937.5e-9} {
                set shown [lindex $codes $index]
            }
            if {$since >= 937.5e-9 && $since < 1000e-9} {
                set done $vddd
            }
        }
        set row [list $t $done]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($shown >> $bit) & 1 ? $vddd : 0.0}]
        }
        lappend row 0.60044 0.59956 0.0
        puts $channel [join $row " "]
    }
    close $channel
}

# A run folder as signoff sim leaves it: deck, log and codes
proc write_run {root bench corner codes} {
    set folder [file join $root $bench spec $bench $corner]
    file mkdir $folder
    file copy -force [file join $::here cases tolerance_run.sp] [file join $folder run.sp]
    file copy -force [file join $::here cases tolerance_run.log] [file join $folder run.log]
    write_codes [file join $folder conversions.dat] $codes
    return $folder
}

proc write_test {name quiet tight} {
    set root [file join [temporaryDirectory] $name]
    foreach corner {typical slow_cold fast_hot} {
        write_run $root quiet $corner $quiet
        write_run $root quiet_tight $corner $tight
    }
    return $root
}

test codes-known {a run reads its five codes} -body {
    set root [write_test known {512 512 511 512 513} {512 512 512 512 512}]
    dict get [tolerance::run [file join $root quiet spec quiet typical]] codes
} -result {512 512 511 512 513}

test effort-known {points, rejected points, iterations, CPU seconds and memory come from the log} -body {
    set root [write_test effort {512 512 512 512 512} {512 512 512 512 512}]
    set run [tolerance::run [file join $root quiet spec quiet typical]]
    list [dict get $run points] [dict get $run rejected] [dict get $run iterations] \
        [dict get $run cpu_s] [dict get $run memory_mb]
} -result {21840 3120 61022 412.5 1490.264}

test setting {the control section's reltol replaces the deck's, and the seed is left out} -body {
    lindex [tolerance::deck_settings [file join $here cases tolerance_run.sp]] 0
} -result {reltol=1e-5 method=gear}

test pass {one code at both settings passes} -body {
    set root [write_test pass {512 512 512 512 512} {512 512 512 512 512}]
    lindex [tolerance::table $root "test"] 1
} -result 0

test row {a row gives CPU seconds a conversion} -body {
    set root [write_test row {512 512 512 512 512} {512 512 512 512 512}]
    set text [lindex [tolerance::table $root "test"] 0]
    regexp -line {^\| typical \| quiet \|.*$} $text line
    set line
} -result {| typical | quiet | reltol=1e-5 method=gear | 512, 512, 512, 512, 512 | 21840 | 3120 | 61022 | 412 | 82 | 1490 |}

test wander {codes that differ at the deck's setting fail} -body {
    set quiet [dict create codes {512 511 512 512 512}]
    set tight [dict create codes {512 512 512 512 512}]
    tolerance::verdict $quiet $tight
} -result {fails, the codes differ}

test wander-tight {codes that differ only at the tighter setting fail} -body {
    set quiet [dict create codes {512 512 512 512 512}]
    set tight [dict create codes {512 512 512 511 512}]
    tolerance::verdict $quiet $tight
} -result {fails, the tighter setting changes the codes}

test shorter-tight {a shorter tighter run is held to the conversions both made} -body {
    set quiet [dict create codes {512 512 512 512 512}]
    set tight [dict create codes {512 512}]
    tolerance::verdict $quiet $tight
} -result {passes on the 2 conversions both runs made}

test shorter-quiet {a shorter quiet run is held the same way} -body {
    set quiet [dict create codes {512 512}]
    set tight [dict create codes {512 512 512 512 512}]
    tolerance::verdict $quiet $tight
} -result {passes on the 2 conversions both runs made}

test shorter-moved {a shorter tighter run with another code fails} -body {
    set quiet [dict create codes {512 512 512 512 512}]
    set tight [dict create codes {512 511}]
    tolerance::verdict $quiet $tight
} -result {fails, the tighter setting changes the codes}

test shorter-quiet-moved {a shorter quiet run against another code fails} -body {
    set quiet [dict create codes {511 511}]
    set tight [dict create codes {511 512 512}]
    tolerance::verdict $quiet $tight
} -result {fails, the tighter setting changes the codes}

test moved {one code at each setting but not the same one fails} -body {
    set root [write_test moved {511 511 511 511 511} {512 512 512 512 512}]
    lindex [tolerance::table $root "test"] 1
} -result 1

test moved-swapped {the same with the settings swapped fails} -body {
    set root [write_test swapped {512 512 512 512 512} {511 511 511 511 511}]
    lindex [tolerance::table $root "test"] 1
} -result 1

test one-corner {a failure at one corner fails the table} -body {
    set root [write_test corner {512 512 512 512 512} {512 512 512 512 512}]
    write_run $root quiet_tight fast_hot {512 512 513 512 512}
    set result [tolerance::table $root "test"]
    list [lindex $result 1] [regexp -line {^- fast_hot: fails} [lindex $result 0]]
} -result {1 1}

test missing-run {a corner that was not run fails the table and names the run} -body {
    set root [write_test missing {512 512 512 512 512} {512 512 512 512 512}]
    file delete -force [file join $root quiet_tight spec quiet_tight slow_cold]
    set result [tolerance::table $root "test"]
    list [lindex $result 1] [regexp -line {^- slow_cold: fails, no result from quiet_tight$} [lindex $result 0]] \
        [regexp -line {^\| slow_cold \| quiet_tight \| no result: cannot read } [lindex $result 0]]
} -result {1 1 1}

test garbled-log {a log without the effort lines fails its corner} -body {
    set root [write_test garbled {512 512 512 512 512} {512 512 512 512 512}]
    set channel [open [file join $root quiet spec quiet typical run.log] w]
    puts $channel "Total analysis time (seconds) = 412.5"
    close $channel
    set result [tolerance::table $root "test"]
    list [lindex $result 1] [regexp -line {^\| typical \| quiet \| no result: .*no line matching.*timepoints} [lindex $result 0]]
} -result {1 1}

test garbled-run {a log without the effort lines fails when read alone} -body {
    set root [write_test garbled2 {512 512 512 512 512} {512 512 512 512 512}]
    set channel [open [file join $root quiet spec quiet typical run.log] w]
    puts $channel "Total analysis time (seconds) = 412.5"
    close $channel
    tolerance::run [file join $root quiet spec quiet typical]
} -returnCodes error -match glob -result {*no line matching*timepoints*}

test control-first {a control section ahead of the netlist's options still wins} -body {
    set path [file join [temporaryDirectory] first.sp]
    set channel [open $path w]
    puts $channel "* first\n.control\noption reltol=1e-5\n.endc\n.param vddd=1.9\n.options reltol=1e-4 trtol=25"
    close $channel
    tolerance::deck_settings $path
} -result {{reltol=1e-5 trtol=25} 1.9}

test no-options {a deck without options fails} -body {
    set path [file join [temporaryDirectory] bare.sp]
    set channel [open $path w]
    puts $channel "* bare\n.option seed=1\n.param vddd=1.8"
    close $channel
    tolerance::deck_settings $path
} -returnCodes error -match glob -result {*sets no simulator options}

test no-conversions {a run without a done pulse fails} -body {
    set root [write_test empty {} {}]
    tolerance::run [file join $root quiet spec quiet typical]
} -returnCodes error -match glob -result {*no conversion}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
