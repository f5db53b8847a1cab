# Ripple bench: four ngspice runs of benches/ripple_part.spice, two per range

source [file join [file dirname [info script]] read_codes.tcl]

namespace eval ripple {
    # range (0 normal, 1 extended) and ripple phase in degrees of each part
    # The second part of a range starts a quarter period later, so the eight
    # rippled conversions of a range see eight different phases.
    variable parts {
        normal_a   0  0
        normal_b   0 90
        extended_a 1  0
        extended_b 1 90
    }
}

proc ripple::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Wrapper deck of one part
proc ripple::deck {title header netlist part_file extended phase} {
    set cells [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    return [join [list \
        "* plumsar ripple, $title" \
        ".include $header" \
        ".include $netlist" \
        ".include $cells" \
        ".param ext=$extended phase=$phase" \
        ".include $part_file" \
        ".end"] \n]
}

# Runs every part at once, waits for all of them and fails on any that failed
proc ripple::run_parts {directory root} {
    variable parts
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set part_file [file join $root benches ripple_part.spice]

    set commands {}
    foreach {name extended phase} $parts {
        set folder [file join $directory $name]
        file mkdir $folder
        file delete [file join $folder status]
        set channel [open [file join $folder run.sp] w]
        puts $channel [deck "$name" $header $netlist $part_file $extended $phase]
        close $channel
        # the same compatibility mode as the deck benches
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
        close $channel
        lappend commands "(cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$? > status) &"
    }

    # One shell starts the parts and waits for them; signoff's own time-out covers a hang.
    exec sh -c "[join $commands { }] wait"

    foreach {name extended phase} $parts {
        set status_file [file join $directory $name status]
        if {![file exists $status_file]} {
            error "$name left no exit status"
        }
        set channel [open $status_file r]
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            error "ngspice failed on $name (exit $status), see [file join $directory $name run.log]"
        }
    }
}

proc ripple::main {} {
    variable parts
    set directory [environment SIGNOFF_DIR]
    set vref [environment SIGNOFF_VREF]
    set vddd [environment SIGNOFF_VDDD]
    set root [file normalize [file join [file dirname [info script]] ..]]

    run_parts $directory $root

    set cpu 0.0
    foreach {name extended phase} $parts {
        set folder [file join $directory $name]
        set records [read_codes::conversions [file join $folder conversions.dat] $vref $vddd]
        if {[llength $records] != 5} {
            error "$name: [llength $records] conversions found, 5 expected"
        }
        foreach line [read_codes::figures ripple $records] {
            puts $line
        }
        set cpu [expr {max($cpu, [read_codes::cpu_seconds [file join $folder run.log]])}]
    }
    puts "cpu_s = $cpu"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main} message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}
