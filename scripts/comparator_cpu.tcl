#!/usr/bin/env tclsh
# Prints the CPU seconds used so far by the ngspice process that runs this script.

namespace eval comparator_cpu {}

# Fields after the command name, which may itself hold spaces and parentheses
proc comparator_cpu::fields {stat} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "no command name in stat line"
    }
    set rest [string trim [string range $stat [expr {$close + 1}] end]]
    if {[llength $rest] < 13} {
        error "stat line too short"
    }
    return $rest
}

proc comparator_cpu::command {stat} {
    set open [string first "(" $stat]
    set close [string last ")" $stat]
    if {$open < 0 || $close < $open} {
        error "no command name in stat line"
    }
    return [string range $stat [expr {$open + 1}] [expr {$close - 1}]]
}

proc comparator_cpu::parent {stat} {
    set parent [lindex [fields $stat] 1]
    if {![string is integer -strict $parent]} {
        error "parent pid is not a number: $parent"
    }
    return $parent
}

# utime and stime are fields 14 and 15 of the stat line, in clock ticks
proc comparator_cpu::seconds {stat ticks} {
    set rest [fields $stat]
    set user [lindex $rest 11]
    set system [lindex $rest 12]
    foreach value [list $user $system $ticks] {
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "not a tick count: $value"
        }
    }
    if {$ticks == 0} {
        error "zero clock ticks per second"
    }
    return [expr {double($user + $system) / $ticks}]
}

proc comparator_cpu::read_stat {pid} {
    set channel [open /proc/$pid/stat r]
    set stat [read $channel]
    close $channel
    return $stat
}

# Walk up from this process to the simulator, a few levels at most
proc comparator_cpu::simulator_stat {name} {
    set pid [pid]
    for {set level 0} {$level < 8} {incr level} {
        set stat [read_stat $pid]
        if {[command $stat] eq $name} {
            return $stat
        }
        set pid [parent $stat]
        if {$pid <= 1} {
            break
        }
    }
    error "no $name process above pid [pid]"
}

proc comparator_cpu::main {} {
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    set seconds [seconds [simulator_stat ngspice] $ticks]
    puts [format "cpu_s = %.2f" $seconds]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch comparator_cpu::main message]} {
        puts stderr "comparator_cpu: $message"
        exit 1
    }
}
