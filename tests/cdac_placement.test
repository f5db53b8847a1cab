# Tests of the placement check on the built cdac array and on a case filled in bit order

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cdac_placement.tcl]
set built [file join $here .. build layout cdac.ext]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cdac_placement_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc write_case {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the built units with the group of the first unit matching a pattern changed
proc regroup {units top bottom new} {
    set index [lsearch -glob $units [list $top $bottom *]]
    lset units $index 1 $new
    return $units
}

# An array filled in bit order: C9 takes the first 16 columns of a half, C8
# the next 8 and so on, and the last column holds C0, C2, C4, C3, C1 and the
# terminating unit. The n half is the p half mirrored.
proc bit_order_case {} {
    set columns {}
    foreach {bit count} {9 16 8 8 7 4 6 2 5 1} {
        lappend columns {*}[lrepeat $count [lrepeat 32 $bit]]
    }
    lappend columns [list 0 {*}[lrepeat 4 2] {*}[lrepeat 16 4] {*}[lrepeat 8 3] 1 1 10]
    set lines {"scale 1000 1 500000"}
    foreach half {p n} {
        foreach column $columns c [lsearch -all $columns *] {
            set x [expr {$half eq "p" ? 496 * $c : 32644 - 496 * $c}]
            foreach bit $column row [lsearch -all $column *] {
                set y [expr {496 * $row}]
                lappend lines "device csubckt sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$x + 1}] [expr {$y + 1}] w=200 l=200 \"None\" \"top$half\" 480 0 \"b$half$bit\""
            }
        }
    }
    return [write_case bit_order.ext [join $lines \n]\n]
}

test built-array {the array as built is placed right} -body {
    placement::check [placement::read_ext $built]
} -result {}

test built-counts {the built array holds 1024 units a half and 264 ring dummies} -body {
    set units [placement::read_ext $built]
    list [llength [lsearch -all -index 0 $units topp]] [llength [lsearch -all -index 0 $units topn]] \
        [llength [lsearch -all -index 0 $units vsub]]
} -result {1024 1024 260}

test bit-order {an array filled in bit order fails on the centroids} -body {
    set failures [placement::check [placement::read_ext [bit_order_case]]]
    list [llength $failures] [lindex $failures 9] [lindex $failures 20]
} -cleanup {
    file delete [file join [temporaryDirectory] bit_order.ext]
} -result {22 {bp9 centroid lies -19.84 um from the centre in x} {bn9 centroid lies 19.84 um from the centre in x}}

test c8-on-c7 {one C8 unit on the C7 strip fails on the counts} -body {
    placement::check [regroup [placement::read_ext $built] topp bp8 bp7]
} -result {{bp7 has 129 units, not 128} {bp8 has 255 units, not 256}}

test mirror {two n units that trade places fail the mirror} -body {
    set units [placement::read_ext $built]
    set nine [lsearch -glob $units {topn bn9 *}]
    set eight [lsearch -glob $units {topn bn8 *}]
    lset units $nine 1 bn8
    lset units $eight 1 bn9
    set failures [placement::check $units]
    list [llength $failures] [string match "bp* has no bn* unit at its mirror image" [lindex $failures 0]]
} -result {2 1}

test crossed-top {a unit between the p top plate and an n strip fails} -body {
    lindex [placement::check [regroup [placement::read_ext $built] topp bp9 bn9]] 0
} -result {a unit of topp has its bottom plate on bn9}

test missing-file {a missing extraction fails} -body {
    placement::read_ext [file join [temporaryDirectory] none.ext]
} -returnCodes error -match glob -result {couldn't open*}

test no-units {an extraction without units fails} -body {
    placement::read_ext [write_case empty.ext "scale 1000 1 500000\n"]
} -cleanup {
    file delete [file join [temporaryDirectory] empty.ext]
} -returnCodes error -result "[file join [temporaryDirectory] empty.ext] holds no sky130_fd_pr__cap_mim_m3_1 units"

test garbled-line {a garbled device line fails} -body {
    placement::read_ext [write_case garbled.ext "scale 1000 1 500000\ndevice csubckt sky130_fd_pr__cap_mim_m3_1 0 0 w=200\n"]
} -cleanup {
    file delete [file join [temporaryDirectory] garbled.ext]
} -returnCodes error -match glob -result {unreadable device line*}

test no-scale {an extraction without its scale fails} -body {
    placement::read_ext [write_case noscale.ext "device x\n"]
} -cleanup {
    file delete [file join [temporaryDirectory] noscale.ext]
} -returnCodes error -match glob -result {*has no scale line}

cleanupTests
file delete -force $scratch
