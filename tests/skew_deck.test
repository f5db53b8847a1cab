# Tests of make skew's parts: the generated copies of the top level and bench, and the
# deck that measures the logic clock's delay

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts skew_deck.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] skew_deck_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set runs [file join $scratch runs]
file mkdir [file join $scratch generated] $runs

proc lines_of {path} {
    split [model_params::read_text $path] "\n"
}

test top-level {the copy clocks the logic through clock_delay and leaves the phases on the pin's clk} -body {
    set folder [file join $scratch generated deck]
    skew_deck::main [list $folder]
    set lines [lines_of [file join $folder plumsar.spice]]
    list [llength [lsearch -all -regexp $lines {^xclockdelay clk clk_logic vddd vssd clock_delay$}]] \
        [llength [lsearch -all -regexp $lines {^xlogic clk_logic }]] \
        [llength [lsearch -all -regexp $lines {^xlogic clk }]] \
        [llength [lsearch -all -regexp $lines {^xphases clk }]] \
        [llength [lsearch -all -regexp $lines {^\.include .*/benches/skew_clock\.spice$}]]
} -result {1 1 0 1 1}

test bench-copy {the bench copy includes the copy of the top level, and the deck includes the bench copy} -body {
    set folder [file join $scratch generated deck]
    list [lsearch -all -inline -regexp [lines_of [file join $folder plumsar_bench.spice]] {^\.include}] \
        [lsearch -all -inline -regexp [lines_of [file join $folder skew.sp]] {^\.include}]
} -result {{{.include plumsar.spice}} {{.include plumsar_bench.spice}}}

test product-unchanged {the product's top level still clocks the logic from its pin} -body {
    llength [lsearch -all -regexp [lines_of [file join $root spice plumsar.spice]] {^xlogic clk cmp_en }]
} -result 1

test missing-line {a source without the line to replace fails} -body {
    set source [makeFile "* title\nxother a b c\n" top.spice]
    skew_deck::copy $source [file join $scratch out.spice] "a test" {"xlogic clk cmp_en comp" "x"}
} -returnCodes error -match glob -result {*holds 0 lines 'xlogic clk cmp_en comp', not one}

test no-folder {without a folder the generator fails} -body {
    skew_deck::main {}
} -returnCodes error -result {usage: skew_deck.tcl FOLDER}

# The delay deck, with vddd given and the delay element chosen
proc delays {element} {
    set folder [file join $::runs delay_[incr ::run]]
    file mkdir $folder
    set channel [open [file join $folder skew_clock.spice] w]
    puts $channel $element
    close $channel
    set deck [model_params::read_text [file join $::root benches skew_delay.sp]]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [string map [list "\n.include skew_clock.spice\n" "\n.param vddd=1.9\n.include skew_clock.spice\n"] $deck]
    close $channel
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    set found {}
    foreach name {delay_rise_ns delay_fall_ns} {
        if {![regexp -line "^$name = (\\S+)$" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the deck's output"
        }
        lappend found [format %.2f $value]
    }
    return $found
}
set run 0

test delay-known {a lossless line of 1 ns reads 1 ns on both edges} -body {
    delays ".subckt clock_delay clk clk_logic vddd vssd\ntline clk 0 clk_logic 0 z0=1meg td=1n\nrline clk_logic 0 1meg\n.ends clock_delay"
} -result {1.00 1.00}

test delay-inverted {an inverting element reads as half a period, not as a short delay} -body {
    delays ".subckt clock_delay clk clk_logic vddd vssd\nbinv clk_logic vssd v = v(vddd,vssd) - v(clk,vssd)\n.ends clock_delay"
} -result {31.25 -31.25}

test delay-garbled {a deck that prints no delay fails} -body {
    delays ".subckt clock_delay clk clk_logic vddd vssd\nrwire clk clk_logic 1\n.ends clock_delay\n.control\nquit\n.endc"
} -returnCodes error -match glob -result {no delay_rise_ns*}

test delay-product {the skew deck's clock_delay reads 2 ns on both edges} -body {
    delays [model_params::read_text [file join $root benches skew_clock.spice]]
} -result {2.00 2.00}

cleanupTests
file delete -force $scratch
