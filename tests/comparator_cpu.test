package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts comparator_cpu.tcl]

# stat lines as Linux writes them, utime and stime in fields 14 and 15
set plain {4242 (ngspice) R 4200 4242 4200 0 -1 4194304 1200 0 0 0 1234 56 0 0 20 0 1 0 99 1000 200 18446744073709551615}
set spaced {4243 (ng) (spice 2) S 4200 4243 4200 0 -1 4194304 1200 0 0 0 300 20 0 0 20 0 1 0 99 1000 200 18446744073709551615}

test cpu-known-1 {user plus system ticks over the tick rate} -body {
    comparator_cpu::seconds $plain 100
} -result 12.9

test cpu-known-2 {parent pid and command name} -body {
    list [comparator_cpu::parent $plain] [comparator_cpu::command $plain]
} -result {4200 ngspice}

test cpu-order-1 {a command name with spaces and parentheses does not shift the fields} -body {
    list [comparator_cpu::seconds $spaced 100] [comparator_cpu::parent $spaced] [comparator_cpu::command $spaced]
} -result {3.2 4200 {ng) (spice 2}}

test cpu-order-2 {user and system come from fields 14 and 15, not 13 and 14} -body {
    set shifted {4242 (ngspice) R 4200 4242 4200 0 -1 4194304 1200 0 0 999 1234 56 0 0}
    comparator_cpu::seconds $shifted 100
} -result 12.9

test cpu-bad-1 {a truncated stat line fails} -body {
    comparator_cpu::seconds {4242 (ngspice) R 4200 4242} 100
} -returnCodes error -match glob -result {stat line too short}

test cpu-bad-2 {a line without a command name fails} -body {
    comparator_cpu::seconds {4242 ngspice R 4200 4242 4200 0 -1 4194304 1200 0 0 0 1234 56} 100
} -returnCodes error -match glob -result {no command name*}

test cpu-bad-3 {a garbled tick count fails} -body {
    set garbled {4242 (ngspice) R 4200 4242 4200 0 -1 4194304 1200 0 0 0 12x4 56 0 0}
    comparator_cpu::seconds $garbled 100
} -returnCodes error -match glob -result {not a tick count*}

test cpu-bad-4 {an empty input fails} -body {
    comparator_cpu::seconds {} 100
} -returnCodes error -match glob -result {no command name*}

test cpu-bad-5 {a zero tick rate fails} -body {
    comparator_cpu::seconds $plain 0
} -returnCodes error -match glob -result {zero clock ticks*}

test cpu-live-1 {this process is no simulator, so the search fails} -body {
    comparator_cpu::simulator_stat nosuchprocess
} -returnCodes error -match glob -result {no nosuchprocess process*}

cleanupTests
