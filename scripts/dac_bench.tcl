# dac bench: group weights of the extracted cdac with its routes, and the DNL they give

source [file join [file dirname [file normalize [info script]]] dac_dnl.tcl]

namespace eval dac_bench {
    variable groups {0 1 2 3 4 5 6 7 8 9 10}
    variable routes [file join [file dirname [file dirname [file normalize [info script]]]] spice cdac_routes.spice]
}

# Each top plate in turn is driven at 1 MHz with every other net held at AC ground.
# The current into a group's source over omega is that group's capacitance to the top
# plate, and the drive current over omega is the top plate's whole capacitance.
proc dac_bench::write_deck {path header netlist routes} {
    variable groups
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

# Capacitances in farads, total_p, c_p0 to c_p10, total_n and c_n0 to c_n10, of the
# array in netlist with the route loads, simulated in the folder run
proc dac_bench::capacitances {run header netlist} {
    variable groups
    variable routes
    set deck [file join $run dac.sp]
    set log [file join $run dac.log]
    write_deck $deck $header $netlist $routes
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^Error|error:} $text]} {
        error "ngspice reported an error, see $log"
    }

    set names {}
    foreach half {p n} {
        lappend names total_$half
        foreach k $groups {
            lappend names c_$half$k
        }
    }
    return [dac::read_values $log $names]
}

proc dac_bench::main {} {
    global env
    variable groups
    set values [capacitances $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]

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
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch dac_bench::main message]} {
        puts stderr "dac_bench: $message"
        exit 1
    }
}
