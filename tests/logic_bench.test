# Tests of the logic bench: its figure parser, the reset test on the routed netlist and on one with a flop left unreset

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic_bench.tcl]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_[pid]]
set work [file join $scratch run]
file mkdir $work [file join $scratch files]
configure -tmpdir [file join $scratch files]

set netlist [file join $root build flow sar_logic.v]
exec make -s -C $root build/flow/sar_logic.gds 2>@1

# The netlist with the data[0] flop swapped for one without reset
proc unreset_netlist {} {
    set text [logic_bench::read_text $::netlist]
    if {[regexp -indices {sky130_fd_sc_hd__dfrtp_1 \\data\[0\]\S*\s*\([^;]*\);} $text span] != 1} {
        error "the data\[0\] flop was not found in $::netlist"
    }
    set flop [string range $text {*}$span]
    if {[regsub {\.RESET_B\([^)]*\)(,\s*)?} $flop {} flop] != 1} {
        error "the data\[0\] flop has no reset pin"
    }
    regsub {,\s*\);$} $flop {);} flop
    set flop [string map {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfxtp_1} $flop]
    makeFile [string replace $text {*}$span $flop] unreset.v
}

# Parser

test figure-known {a figure among other lines is read exactly} -body {
    logic_bench::figure "FAIL at 1.00 ns: x\nconversions = 2085\nfailures = 3\nchecks = 2083\n" checks
} -result 2083

test figure-missing {a figure that was not printed is an error} -body {
    logic_bench::figure "failures = 0\n" checks
} -returnCodes error -result {no checks in the output}

test figure-garbled {a figure that is not an integer is an error} -body {
    logic_bench::figure "failures = 0x\nchecks = 2083\n" failures
} -returnCodes error -result {unparsed line: 'failures = 0x'}

test figure-negative {a negative count is an error} -body {
    logic_bench::figure "unknowns = -1\n" unknowns
} -returnCodes error -result {unparsed line: 'unknowns = -1'}

test figure-twice {a figure printed twice is an error} -body {
    logic_bench::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result {failures printed 2 times}

test figure-prefix {a longer name that starts with the figure's is not the figure} -body {
    logic_bench::figure "checks_extra = 5\nchecks = 7\n" checks
} -result 7

# Reset test

test reset-clean {every output of the routed netlist is known after reset} -body {
    logic_bench::unknowns $work $netlist
} -result 0

test reset-unreset-flop {a flop without reset leaves its output unknown} -body {
    logic_bench::unknowns $work [unreset_netlist]
} -result 1

test reset-no-netlist {a missing netlist is an error} -body {
    logic_bench::unknowns $work [file join $scratch no_such.v]
} -returnCodes error -match glob -result {no netlist *}

test reset-broken-netlist {a netlist that does not compile is an error} -body {
    logic_bench::unknowns $work [makeFile "module sar_logic (input clk);\n  wire\nendmodule\n" broken.v]
} -returnCodes error -match glob -result {iverilog failed*}

# Bench around the model

test conversions-no-params {a missing parameter file stops the bench} -body {
    logic_bench::conversions $work [file join $scratch no_such.params]
} -returnCodes error -match glob -result {vvp failed*cannot read the parameter file*}

cleanupTests
file delete -force $scratch
