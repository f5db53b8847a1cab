# Tests of the DNL, full scale and value reader of the dac bench

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts dac_dnl.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dac_dnl_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Weights in units: C0 to C9, then the terminating unit. Any common scale gives the same DNL.
set ideal {1 2 4 8 16 32 64 128 256 512 1}

proc changed {weights changes} {
    foreach {bit delta} $changes {
        lset weights $bit [expr {[lindex $weights $bit] + $delta}]
    }
    return $weights
}

proc rounded {result} {
    lassign $result dnl code
    list [format %.4f $dnl] $code
}

test ideal {binary weights give no DNL} -body {
    expr {abs([lindex [dac::worst_dnl $ideal $ideal] 0]) < 1e-9}
} -result 1

test heavy-msb {one unit more in C9 of both halves is about +1 LSB at code 511} -body {
    set heavy [changed $ideal {9 1}]
    rounded [dac::worst_dnl $heavy $heavy]
} -result {0.9980 511}

test light-msb-one-half {one unit less in C9 of the p half alone is about -0.5 LSB} -body {
    rounded [dac::worst_dnl [changed $ideal {9 -1}] $ideal]
} -result {-0.4998 511}

test same-in-n-half {the n half's error counts as the p half's} -body {
    rounded [dac::worst_dnl $ideal [changed $ideal {9 -1}]]
} -result {-0.4998 511}

test worst-positive {a larger positive DNL wins over a smaller negative one} -body {
    set weights [changed $ideal {9 0.8 4 0.3}]
    rounded [dac::worst_dnl $weights $weights]
} -result {0.4984 511}

test worst-negative {a larger negative DNL wins over a smaller positive one} -body {
    set weights [changed $ideal {9 -0.8 4 -0.3}]
    rounded [dac::worst_dnl $weights $weights]
} -result {-0.4995 511}

test swapped-bit {C0 and C1 swapped make code 1 two LSB short} -body {
    set swapped [lreplace $ideal 0 1 2 1]
    rounded [dac::worst_dnl $swapped $swapped]
} -result {-2.0010 1}

test terminating-unit {the terminating unit moves no code width} -body {
    set weights [lreplace $ideal 10 10 3]
    expr {abs([lindex [dac::worst_dnl $weights $weights] 0]) < 1e-9}
} -result 1

test span-ideal {ideal weights span 2 vref normally and 8/3 vref in the extended range} -body {
    list [format %.6f [dac::span $ideal $ideal {0 1 2 3 4 5 6 7 8 9 10}]] [format %.6f [dac::span $ideal $ideal {8 9}]]
} -result {2.000000 2.666667}

test span-heavy-msb {a heavier C9 shrinks the extended span, which samples on it} -body {
    set heavy [changed $ideal {9 1}]
    format %.6f [dac::span $heavy $heavy {8 9}]
} -result 2.665805

test missing-weight {ten weights fail} -body {
    dac::worst_dnl [lrange $ideal 0 9] $ideal
} -returnCodes error -result {p half has 10 weights, not 11}

test garbled-weight {a weight that is not a number fails} -body {
    dac::worst_dnl $ideal [lreplace $ideal 3 3 8,0]
} -returnCodes error -result {n half has a weight that is not a positive number: '8,0'}

test negative-weight {a negative weight fails} -body {
    dac::worst_dnl [lreplace $ideal 0 0 -1] $ideal
} -returnCodes error -match glob -result {p half has a weight that is not a positive number*}

test nan-weight {a weight of NaN fails} -body {
    dac::span [lreplace $ideal 5 5 NaN] $ideal {8 9}
} -returnCodes error -match glob -result {p half has a weight that is not a positive number*}

set log [file join $scratch run.log]
set channel [open $log w]
puts $channel "Circuit: cdac group weights\ntotal_p = 3.1781e-12\nc_p0 = 2.9281e-15\nc_p1 = garbled"
close $channel

test read-values {echoed figures are read by name} -body {
    dac::read_values $log {c_p0 total_p}
} -result {c_p0 2.9281e-15 total_p 3.1781e-12}

test read-missing {a figure that was not echoed fails} -body {
    dac::read_values $log {c_p2}
} -returnCodes error -result "no value of c_p2 in $log"

test read-garbled {a figure that is not a number fails} -body {
    dac::read_values $log {c_p1}
} -returnCodes error -result "no value of c_p1 in $log"

file delete $log
cleanupTests
file delete -force $scratch
