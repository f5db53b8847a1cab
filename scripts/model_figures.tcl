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

# DNL of codes 1 to 1022 and endpoint INL at the transitions T(1) to T(1023), in
# LSB. INL(k) = (T(k) - T(1)) / LSB - (k - 1), with the LSB of worst_dnl, so it
# is zero at both ends.
proc model_figures::static {levels} {
    if {[llength $levels] != 1023} {
        error "[llength $levels] transition levels, not 1023"
    }
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / 1022.0}]
    if {!($lsb > 0.0)} {
        error "the transition levels do not rise from code 1 to code 1023"
    }
    set dnl {}
    for {set code 1} {$code <= 1022} {incr code} {
        set width [expr {[lindex $levels $code] - [lindex $levels $code-1]}]
        if {$width < 0.0} {
            error "the level of code [expr {$code + 1}] lies below that of code $code"
        }
        lappend dnl [expr {$width / $lsb - 1.0}]
    }
    set inl {}
    set k 1
    foreach level $levels {
        lappend inl [expr {($level - $first) / $lsb - ($k - 1)}]
        incr k
    }
    return [dict create dnl $dnl inl $inl]
}

# The value of the largest magnitude, with its sign, and its code, for values of
# codes first, first + 1 and so on
proc model_figures::worst {values {first 1}} {
    if {![llength $values]} {
        error "no values"
    }
    set worst 0.0
    set worst_code $first
    set code $first
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Spectrum of a coherent record of 10-bit codes with the tone in bin cycles, from
# an unwindowed FFT. Harmonics 2 to 5, folded into the first Nyquist zone, count
# as distortion and the rest but DC as noise. SNDR, SNR and THD are referred to
# the tone, SFDR to its largest other bin, and ENOB = (SNDR - 1.76) / 6.02 at the
# tone's own level. dbfs holds bins 1 to count/2 against a sine of 512 codes.
proc model_figures::spectrum {samples cycles} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "a record of $count samples; it must be a power of 2"
    }
    set half [expr {$count / 2}]
    if {!($cycles > 0 && $cycles < $half)} {
        error "tone bin $cycles lies outside 1 to [expr {$half - 1}]"
    }
    set power {}
    foreach bin [math::fourier::dft $samples] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }

    # One-sided power of bins 0 to count/2
    set side [list [lindex $power 0]]
    for {set k 1} {$k < $half} {incr k} {
        lappend side [expr {2.0 * [lindex $power $k]}]
    }
    lappend side [lindex $power $half]

    set peak 1
    set spur 0
    for {set k 1} {$k <= $half} {incr k} {
        if {[lindex $side $k] > [lindex $side $peak]} {
            set peak $k
        }
    }
    if {$peak != $cycles} {
        error "the tone lies in bin $peak, not in bin $cycles"
    }
    set bins {}
    for {set h 2} {$h <= 5} {incr h} {
        set bin [expr {($h * $cycles) % $count}]
        if {$bin > $half} {
            set bin [expr {$count - $bin}]
        }
        if {$bin == 0 || $bin == $cycles || $bin in $bins} {
            error "harmonic $h of bin $cycles folds onto bin $bin"
        }
        lappend bins $bin
    }

    # Each sum leaves the tone out rather than subtracting it, so that the
    # rounding of the FFT, about 1e-30 of the tone a bin, stays that small
    set signal [lindex $side $cycles]
    set harmonics 0.0
    set noise 0.0
    set largest 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $cycles} {
            continue
        }
        set value [lindex $side $k]
        if {$k in $bins} {
            set harmonics [expr {$harmonics + $value}]
        } else {
            set noise [expr {$noise + $value}]
        }
        if {$value > $largest} {
            set largest $value
            set spur $k
        }
    }
    if {!($noise > 1e-20 * $signal) || !($harmonics > 1e-20 * $signal)} {
        error "the record holds nothing but the tone and its harmonics"
    }
    set rest [expr {$noise + $harmonics}]

    set sndr [expr {10.0 * log10($signal / $rest)}]
    # A sine of amplitude A puts (A count / 2)^2 into each of its two bins, and
    # (A count)^2 into the one bin at count/2
    set full [expr {pow(512.0 * $half, 2)}]
    set dbfs {}
    for {set k 1} {$k <= $half} {incr k} {
        set relative [expr {[lindex $power $k] / $full / ($k == $half ? 4.0 : 1.0)}]
        lappend dbfs [expr {$relative > 0.0 ? 10.0 * log10($relative) : -300.0}]
    }
    return [dict create \
        sndr $sndr \
        snr [expr {10.0 * log10($signal / $noise)}] \
        thd [expr {10.0 * log10($harmonics / $signal)}] \
        sfdr [expr {10.0 * log10($signal / $largest)}] \
        spur_bin $spur \
        enob [expr {($sndr - 1.76) / 6.02}] \
        tone_dbfs [lindex $dbfs $cycles-1] \
        dbfs $dbfs]
}
