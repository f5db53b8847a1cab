# dac bench: group weights of the extracted cdac with its routes, and the DNL they give

source [file join [file dirname [info script]] dac_dnl.tcl]

set root [pwd]
set run $env(SIGNOFF_DIR)
set groups {0 1 2 3 4 5 6 7 8 9 10}

# Each top plate in turn is driven at 1 MHz with every other net held at AC ground.
# The current into a group's source over omega is that group's capacitance to the top
# plate, and the drive current over omega is the top plate's whole capacitance.
proc write_deck {path header netlist routes} {
    global groups
    set ports {}
    foreach half {p n} {
        foreach k $groups {
            lappend ports b$half$k
        }
    }
    set deck [open $path w]
    puts $deck "* cdac group weights"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $routes"
    puts $deck "xdut topp topn $ports vsub cdac"
    puts $deck "xroutes topp topn $ports vsub cdac_routes"
    puts $deck "vsub vsub 0 0"
    puts $deck "vtopp topp 0 dc 0.76 ac 0"
    puts $deck "vtopn topn 0 dc 0.76 ac 0"
    foreach port $ports {
        puts $deck "v$port $port 0 dc 0.45"
    }
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "let omega = 2 * pi * 1e6"
    foreach half {p n} {
        puts $deck "alter @vtop$half\[acmag\] = 1"
        puts $deck "ac lin 1 1e6 1e6"
        puts $deck "let total = mag(i(vtop$half)) / omega"
        puts $deck "echo \"total_$half = \$&total\""
        foreach k $groups {
            puts $deck "let group = mag(i(vb$half$k)) / omega"
            puts $deck "echo \"c_$half$k = \$&group\""
        }
        puts $deck "alter @vtop$half\[acmag\] = 0"
    }
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

set deck [file join $run dac.sp]
set log [file join $run dac.log]
write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root spice cdac_routes.spice]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
if {[regexp -line {^Error|error:} [exec cat $log]]} {
    puts stderr "ngspice reported an error, see $log"
    exit 1
}

set names {}
foreach half {p n} {
    lappend names total_$half
    foreach k $groups {
        lappend names c_$half$k
    }
}
set values [dac::read_values $log $names]

foreach half {p n} {
    set total [dict get $values total_$half]
    set weights {}
    set sum 0.0
    foreach k $groups {
        set c [dict get $values c_$half$k]
        lappend weights [expr {$c / $total}]
        set sum [expr {$sum + $c}]
        puts [format "c_%s%d_ff = %.4f" $half $k [expr {$c * 1e15}]]
        puts [format "w_%s%d = %.6e" $half $k [expr {$c / $total}]]
    }
    set w($half) $weights
    puts [format "cpar_%s_ff = %.3f" $half [expr {($total - $sum) * 1e15}]]
}

# Normal range samples on every group, the extended range on C9 and C8 only.
set normal [expr {[dac::span $w(p) $w(n) $groups] / 2.0}]
set extended [expr {[dac::span $w(p) $w(n) {8 9}] / (2.0 * 4.0 / 3.0)}]
puts [format "fs_gain_normal = %.5f" $normal]
puts [format "fs_gain_extended = %.5f" $extended]

lassign [dac::worst_dnl $w(p) $w(n)] dnl code
puts [format "dnl_code = %d" $code]
puts [format "dnl_lsb = %.4f" $dnl]
