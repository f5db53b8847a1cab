# Tests of the code reader of the whole-converter benches

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts read_codes.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] read_codes_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set vref 0.9
set vddd 1.8

# Table like the benches' wrdata output: 2.5 ns steps, one conversion a microsecond.
# Each conversion is {vd extended code ?rippled?}.
proc write_table {path conversions {columns {}}} {
    set all {time done data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
        inp_src inn_src range_src ripple_on}
    if {$columns eq {}} {
        set columns $all
    }
    set start 125e-9
    set count [llength $conversions]
    set stop [expr {$start + 1000e-9 * $count + 20e-9}]
    set channel [open $path w]
    puts $channel [join [lmap name $columns {expr {$name eq "time" ? "time" : "v($name)"}}] " "]
    for {set step 0} {$step * 2.5e-9 <= $stop} {incr step} {
        set t [expr {$step * 2.5e-9}]
        set index [expr {max(0, min($count - 1, int(floor(($t - $start + 50e-9) / 1000e-9))))}]
        lassign [lindex $conversions $index] vd extended code rippled
        set since [expr {$t - $start - 1000e-9 * $index}]
        set done [expr {$since >= 937.5e-9 && $since < 1000e-9 ? $::vddd : 0.0}]
        set shown 0
        for {set previous 0} {$previous < $count} {incr previous} {
            if {$t >= $start + 1000e-9 * $previous + 937.5e-9} {
                set shown [lindex $conversions $previous 2]
            }
        }
        set row [dict create time $t done $done \
            inp_src [expr {0.6 + $vd / 2}] inn_src [expr {0.6 - $vd / 2}] \
            range_src [expr {$extended ? $::vddd : 0.0}] \
            ripple_on [expr {$rippled eq "" ? 0 : $rippled}]]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            dict set row data$bit [expr {($shown >> $bit) & 1 ? $::vddd : 0.0}]
        }
        puts $channel [join [lmap name $columns {dict get $row $name}] " "]
    }
    close $channel
    return $path
}

proc temporary {name} {
    return [file join [temporaryDirectory] $name]
}

test ideal-normal {Vd of 0.4012 V in the normal range is code 740} -body {
    read_codes::ideal_code 0.4012 $vref 0
} -result 740

test ideal-extended {the extended range has a 4/3 larger LSB} -body {
    read_codes::ideal_code 0.4012 $vref 1
} -result 683

test ideal-negative {a negative input rounds down} -body {
    read_codes::ideal_code -0.2537 $vref 0
} -result 367

test ideal-clip {inputs past full scale clip at both ends} -body {
    list [read_codes::ideal_code 1.0 $vref 0] [read_codes::ideal_code -1.3 $vref 1]
} -result {1023 0}

test function-known {known codes give their errors} -body {
    set path [write_table [temporary known.dat] {{0.4012 0 740} {-0.2537 0 369} {0.1877 1 592}}]
    read_codes::figures function [read_codes::conversions $path $vref $vddd]
} -result {{code = 740} {error_lsb = 0} {code = 369} {error_lsb = 2} {code = 592} {error_lsb = 0}}

test bit-order {an asymmetric code reads MSB first} -body {
    set path [write_table [temporary order.dat] {{0.4012 0 740}}]
    dict get [lindex [read_codes::conversions $path $vref $vddd] 0] code
} -result 740

test column-order {columns are found by name, not position} -body {
    set columns {time inn_src data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
        range_src inp_src done ripple_on}
    set path [write_table [temporary columns.dat] {{-0.2537 0 367}} $columns]
    read_codes::figures function [read_codes::conversions $path $vref $vddd]
} -result {{code = 367} {error_lsb = 0}}

test input-sign {swapped inputs would give the mirror code} -body {
    set path [write_table [temporary sign.dat] {{-0.2537 0 367}}]
    dict get [lindex [read_codes::conversions $path $vref $vddd] 0] ideal
} -result 367

test dc-ranges {dc names each error by its range} -body {
    set path [write_table [temporary dc.dat] {{0.8873 0 1016} {-0.5561 1 275}}]
    read_codes::figures dc [read_codes::conversions $path $vref $vddd]
} -result {{code_normal = 1016} {error_normal_lsb = 0} {code_extended = 275} {error_extended_lsb = 1}}

test ripple-shift {a shift is the rippled code less the quiet one} -body {
    set path [write_table [temporary ripple.dat] {{0.0005 0 512 0} {0.0005 0 514 1} {0.0005 0 511 1}}]
    read_codes::figures ripple [read_codes::conversions $path $vref $vddd]
} -result {{quiet_code = 512} {code = 514} {shift_lsb = 2} {code = 511} {shift_lsb = -1}}

test ripple-quiet-first {a rippled conversion ahead of the quiet one fails} -body {
    set path [write_table [temporary early.dat] {{0.0005 1 512 1} {0.0005 1 512 0}}]
    read_codes::figures ripple [read_codes::conversions $path $vref $vddd]
} -returnCodes error -match glob -result {*before the quiet conversion*}

test ripple-two-quiet {a second quiet conversion fails} -body {
    set path [write_table [temporary twice.dat] {{0.0005 0 512 0} {0.0005 0 513 1} {0.0005 0 512 0}}]
    read_codes::figures ripple [read_codes::conversions $path $vref $vddd]
} -returnCodes error -match glob -result {*two quiet*}

test ripple-one-range {a deck with conversions in both ranges fails} -body {
    set path [write_table [temporary mixed.dat] {{0.0005 0 512 0} {0.0005 1 512 1}}]
    read_codes::figures ripple [read_codes::conversions $path $vref $vddd]
} -returnCodes error -match glob -result {*both ranges*}

test missing-file {a missing table fails} -body {
    read_codes::conversions [temporary absent.dat] $vref $vddd
} -returnCodes error -match glob -result {cannot read*}

test garbled-line {a line that is not numbers fails} -body {
    set path [write_table [temporary garbled.dat] {{0.4012 0 740}}]
    set channel [open $path a]
    puts $channel "1.2e-6 0 0 0 0 0 0 0 0 0 0 nan? 0.6 0 0"
    close $channel
    read_codes::conversions $path $vref $vddd
} -returnCodes error -match glob -result {*fields*}

test garbled-number {a field that is not a number fails} -body {
    set path [write_table [temporary word.dat] {{0.4012 0 740}}]
    set channel [open $path a]
    puts $channel "1.2e-6 0 0 0 0 0 0 0 0 0 0 0 x 0.6 0 0"
    close $channel
    read_codes::conversions $path $vref $vddd
} -returnCodes error -match glob -result {*not a number*}

test missing-column {a table without a data bit fails} -body {
    set columns {time done data9 data8 data7 data6 data5 data4 data3 data2 data1
        inp_src inn_src range_src}
    set path [write_table [temporary column.dat] {{0.4012 0 740}} $columns]
    read_codes::conversions $path $vref $vddd
} -returnCodes error -match glob -result {*no column data0}

test mid-rail-bit {a data bit between the rails fails} -body {
    set path [write_table [temporary midrail.dat] {{0.4012 0 740}}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(\S+ \S+) 1\.8 } $text {\1 0.9 }]
    close $channel
    read_codes::conversions $path $vref $vddd
} -returnCodes error -match glob -result {data9 is at*}

test count {a missing conversion fails the run} -body {
    set path [write_table [temporary count.dat] {{0.4012 0 740}}]
    read_codes::main [list --mode function --expect 2 --file $path --vref $vref --vddd $vddd]
} -returnCodes error -result {1 conversions found, 2 expected}

test missing-vref {vref must be given} -body {
    set path [write_table [temporary novref.dat] {{0.4012 0 740}}]
    unset -nocomplain ::env(SIGNOFF_VREF)
    read_codes::main [list --mode function --expect 1 --file $path --vddd $vddd]
} -returnCodes error -result {--vref is not given}

test cpu-seconds {the analysis time is read from the run log} -body {
    set path [temporary run.log]
    set channel [open $path w]
    puts $channel "No. of Data Rows : 20389\nTotal analysis time (seconds) = 107.186\n"
    close $channel
    read_codes::cpu_seconds $path
} -result 107.186

test cpu-missing {a log without the analysis time fails} -body {
    set path [temporary empty.log]
    close [open $path w]
    read_codes::cpu_seconds $path
} -returnCodes error -match glob -result {*no analysis time}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
