# DNL from the model's transition levels and SNDR from its coherent records

package require math::fourier

namespace eval model_figures {}

proc model_figures::read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Lines "code level" for codes 1 to 1023 in order, level in volts: the lowest
# input that converts to that code or above
proc model_figures::read_transitions {path} {
    set levels {}
    set expected 1
    foreach line [read_lines $path] {
        if {[llength $line] != 2} {
            error "$path: '$line' is not 'code level'"
        }
        lassign $line code level
        if {![string is integer -strict $code] || $code != $expected} {
            error "$path: '$line' where code $expected was due"
        }
        if {![string is double -strict $level] || [string match -nocase *nan* $level] || [string match -nocase *inf* $level]} {
            error "$path: the level of code $code is not a number: '$level'"
        }
        lappend levels $level
        incr expected
    }
    if {$expected != 1024} {
        error "$path holds codes 1 to [expr {$expected - 1}], not 1 to 1023"
    }
    return $levels
}

# levels are T(1) to T(1023). Code D, 1 to 1022, is T(D + 1) - T(D) wide, and with
# the LSB taken as (T(1023) - T(1)) / 1022, DNL(D) = width / LSB - 1. Returns the
# DNL of the largest magnitude, with its sign, and its code.
proc model_figures::worst_dnl {levels} {
    if {[llength $levels] != 1023} {
        error "[llength $levels] transition levels, not 1023"
    }
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / 1022.0}]
    if {!($lsb > 0.0)} {
        error "the transition levels do not rise from code 1 to code 1023"
    }
    set worst 0.0
    set worst_code 1
    for {set code 1} {$code <= 1022} {incr code} {
        set width [expr {[lindex $levels $code] - [lindex $levels $code-1]}]
        if {$width < 0.0} {
            error "the level of code [expr {$code + 1}] lies below that of code $code"
        }
        set dnl [expr {$width / $lsb - 1.0}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# One code a line, 0 to 1023, exactly count of them
proc model_figures::read_codes {path count} {
    set codes {}
    foreach line [read_lines $path] {
        if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
            error "$path: '$line' is not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] != $count} {
        error "$path holds [llength $codes] codes, not $count"
    }
    return $codes
}

# SNDR of a coherent record with the tone in bin cycles, from an unwindowed FFT:
# the tone's two bins against every other bin but DC
proc model_figures::sndr {samples cycles} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples; it must be a power of 2"
    }
    if {!($cycles > 0 && $cycles < $count / 2)} {
        error "tone bin $cycles lies outside 1 to [expr {$count / 2 - 1}]"
    }
    set spectrum [math::fourier::dft $samples]

    set power {}
    foreach bin $spectrum {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }

    set peak 1
    for {set k 2} {$k < $count / 2} {incr k} {
        if {[lindex $power $k] > [lindex $power $peak]} {
            set peak $k
        }
    }
    if {$peak != $cycles} {
        error "the tone lies in bin $peak, not in bin $cycles"
    }

    set signal [expr {[lindex $power $cycles] + [lindex $power $count-$cycles]}]
    set rest 0.0
    for {set k 1} {$k < $count} {incr k} {
        set rest [expr {$rest + [lindex $power $k]}]
    }
    set rest [expr {$rest - $signal}]
    if {!($rest > 0.0)} {
        error "the record holds nothing but the tone"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}
