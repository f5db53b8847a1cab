# Tests of the ripple bench runner

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts ripple.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ripple_[pid]]
file mkdir [file join $scratch benches] [file join $scratch out]
configure -tmpdir $scratch

# A small stand-in for the part deck, so the runner itself is tested in seconds
proc write_part {text} {
    set channel [open [file join $::scratch benches ripple_part.spice] w]
    puts $channel $text
    close $channel
}
set good_part "v1 a 0 {1 + ext}\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc"

set env(SIGNOFF_HEADER) [makeFile "* header" header.spice]
set env(SIGNOFF_NETLIST) [makeFile "* cells" cells.spice]

test deck-order {the wrapper includes header, cells, kit cells, then the part} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) /pdk
} -body {
    set lines [split [ripple::deck normal_b H.spice N.spice P.spice 0 90] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {{.include H.spice} {.include N.spice} {.include /pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice} {.param ext=0 phase=90} {.include P.spice}}

test parts-ranges {two parts per range, the second a quarter period later} -body {
    set ranges {}
    foreach {name extended phase} $ripple::parts {
        lappend ranges $extended $phase
    }
    set ranges
} -result {0 0 0 90 1 0 1 90}

test environment-missing {an unset variable fails} -body {
    unset -nocomplain env(SIGNOFF_NOSUCH)
    ripple::environment SIGNOFF_NOSUCH
} -returnCodes error -result {SIGNOFF_NOSUCH is not set}

test run-good {four good parts each leave status 0} -body {
    write_part $good_part
    ripple::run_parts [file join $scratch out] $scratch
    lmap name {normal_a normal_b extended_a extended_b} {
        string trim [viewFile [file join $scratch out $name status]]
    }
} -result {0 0 0 0}

test run-failing {a part that ngspice cannot run fails the bench} -body {
    write_part "$good_part\nxbad a 0 nosuchcell"
    ripple::run_parts [file join $scratch out] $scratch
} -returnCodes error -match glob -result {ngspice failed on normal_a*}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
