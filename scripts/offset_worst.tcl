#!/usr/bin/env tclsh
# Reduces the offset bench to one signed figure a run: the offset at the end
# of the common mode where its magnitude is larger.

source [file join [file dirname [file normalize [info script]]] read_codes.tcl]

namespace eval offset_worst {
    variable names {offset_cm070_mv offset_cm082_mv}
}

# Each name must appear exactly once, as "name = number"
proc offset_worst::parse {text} {
    variable names
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
        set count [expr {[llength $found] / 2}]
        if {$count == 0} {
            error "no $name line"
        }
        if {$count > 1} {
            error "$count lines of $name"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name is not a number: '$value'"
        }
        lappend values $value
    }
    return $values
}

# The signed value of larger magnitude; on a tie the 0.70 V end
proc offset_worst::worst {low high} {
    if {abs($high) > abs($low)} {
        return $high
    }
    return $low
}

proc offset_worst::main {argv} {
    global env
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--log"} {
        set path [lindex $argv 1]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "usage: offset_worst.tcl \[--log run.log\] (or SIGNOFF_DIR set)"
    }
    lassign [parse [read_codes::read_text $path]] low high
    puts "offset_mv = [worst $low $high]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {offset_worst::main $argv} message]} {
        puts stderr "offset_worst: $message"
        exit 1
    }
}
