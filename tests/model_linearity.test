# Tests of the INL and the spectrum figures of the linearity bench

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_figures.tcl]

set pi [expr {acos(-1)}]

# Transition levels of 1.758 mV steps from -0.9 V, bowed by bow LSB at mid-scale
# and widened at code D by delta LSB for each pair in changes
proc levels {bow {changes {}} {lsb 1.758e-3} {start -0.9}} {
    set levels {}
    set shift 0.0
    for {set code 1} {$code <= 1023} {incr code} {
        if {[dict exists $changes [expr {$code - 1}]]} {
            set shift [expr {$shift + [dict get $changes [expr {$code - 1}]]}]
        }
        lappend levels [expr {$start + ($code + $shift + $bow * sin($::pi * ($code - 1) / 1022.0)) * $lsb}]
    }
    return $levels
}

proc worst_inl {levels} {
    lassign [model_figures::worst [dict get [model_figures::static $levels] inl]] inl code
    list [format %.4f $inl] $code
}

# Tone of amplitude a in bin m over n samples, a spur of amplitude b in bin m2,
# a harmonic of amplitude c at h times the tone, and a DC offset
proc record {n m a m2 b {h 3} {c 0.0} {offset 512.0}} {
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {$offset + $a * sin(2 * $::pi * $m * $i / $n + 0.3)
            + $b * sin(2 * $::pi * $m2 * $i / $n + 1.1) + $c * sin(2 * $::pi * $h * $m * $i / $n + 0.7)}]
    }
    return $samples
}

proc figures {spectrum} {
    lmap name {sndr snr thd sfdr} {format %.2f [dict get $spectrum $name]}
}

test inl-ideal {an ideal ramp has no INL} -body {
    lassign [model_figures::worst [dict get [model_figures::static [levels 0.0]] inl]] inl
    expr {abs($inl) < 1e-9}
} -result 1

test inl-bow-up {a bow of +0.8 LSB reads +0.8 LSB at mid-scale} -body {
    worst_inl [levels 0.8]
} -result {0.8000 512}

test inl-bow-down {a bow of -0.8 LSB reads -0.8 LSB, sign kept} -body {
    worst_inl [levels -0.8]
} -result {-0.8000 512}

test inl-double {twice the bow reads twice the INL} -body {
    worst_inl [levels 1.6]
} -result {1.6000 512}

test inl-endpoints {offset and gain do not count in the endpoint fit} -body {
    worst_inl [levels 0.8 {} 1.9e-3 -0.95]
} -result {0.8000 512}

test inl-step {code 300 half an LSB wide lifts every later transition by half an LSB, less the gain} -body {
    set inl [dict get [model_figures::static [levels 0.0 {300 0.5}]] inl]
    list [format %.4f [lindex $inl 299]] [format %.4f [lindex $inl 300]] [format %.4f [lindex $inl end]]
} -result {-0.1462 0.3531 0.0000}

test inl-length {the INL has a value at each of the 1023 transitions and the DNL at each of 1022 codes} -body {
    set static [model_figures::static [levels 0.3]]
    list [llength [dict get $static inl]] [llength [dict get $static dnl]]
} -result {1023 1022}

test static-dnl {the DNL of the static figures agrees with worst_dnl} -body {
    set levels [levels 0.0 {41 1.0}]
    expr {[model_figures::worst [dict get [model_figures::static $levels] dnl]] eq [model_figures::worst_dnl $levels]}
} -result 1

test static-short {1022 levels fail} -body {
    model_figures::static [lrange [levels 0.0] 1 end]
} -returnCodes error -result {1022 transition levels, not 1023}

test static-falling {a level below the one before fails} -body {
    model_figures::static [levels 0.0 {512 -1.5}]
} -returnCodes error -result {the level of code 513 lies below that of code 512}

test static-reversed {falling levels fail} -body {
    model_figures::static [lreverse [levels 0.0]]
} -returnCodes error -result {the transition levels do not rise from code 1 to code 1023}

test worst-first-code {worst counts codes from the first given} -body {
    model_figures::worst {0.1 -0.4 0.3} 7
} -result {-0.4 8}

test worst-empty {no values fail} -body {
    model_figures::worst {}
} -returnCodes error -result {no values}

# A tone of 500 codes, a harmonic 60 dB below it and a spur 66.02 dB below it
test spectrum-known {tone, third harmonic and spur give known SNDR, SNR, THD and SFDR} -body {
    figures [model_figures::spectrum [record 4096 2007 500.0 313 0.25 3 0.5] 2007]
} -result {59.03 66.02 -60.00 60.00}

test spectrum-enob {ENOB follows from the SNDR} -body {
    format %.3f [dict get [model_figures::spectrum [record 4096 2007 500.0 313 0.25 3 0.5] 2007] enob]
} -result 9.513

test spectrum-harmonic-double {a harmonic twice as large lowers THD and SFDR by 6.02 dB and leaves the SNR} -body {
    figures [model_figures::spectrum [record 4096 2007 500.0 313 0.25 3 1.0] 2007]
} -result {53.72 66.02 -53.98 53.98}

test spectrum-spur-double {a spur twice as large lowers the SNR by 6.02 dB and leaves the THD} -body {
    figures [model_figures::spectrum [record 4096 2007 500.0 313 0.5 3 0.5] 2007]
} -result {56.99 60.00 -60.00 60.00}

test spectrum-spur-largest {the SFDR is taken at the largest other bin, spur or harmonic} -body {
    set spectrum [model_figures::spectrum [record 4096 2007 500.0 313 2.0 3 0.5] 2007]
    list [format %.2f [dict get $spectrum sfdr]] [dict get $spectrum spur_bin]
} -result {47.96 313}

test spectrum-folded {the fifth harmonic counts as distortion where it folds} -body {
    figures [model_figures::spectrum [record 4096 2007 500.0 313 0.25 5 0.5] 2007]
} -result {59.03 66.02 -60.00 60.00}

test spectrum-dbfs {a sine of 256 codes reads -6.02 dBFS in its bin} -body {
    set spectrum [model_figures::spectrum [record 4096 2007 256.0 313 0.25 3 0.5] 2007]
    list [format %.2f [dict get $spectrum tone_dbfs]] [format %.2f [lindex [dict get $spectrum dbfs] 2006]] \
        [llength [dict get $spectrum dbfs]]
} -result {-6.02 -6.02 2048}

test spectrum-quantised {an ideal 10-bit code of a -1 dBFS sine reads about 61 dB and 9.9 bits} -body {
    set codes [lmap value [record 4096 2007 [expr {512 * pow(10, -1 / 20.0)}] 1 0.0] {expr {int(floor($value))}}]
    set spectrum [model_figures::spectrum $codes 2007]
    list [expr {[dict get $spectrum sndr] > 60.6 && [dict get $spectrum sndr] < 61.3}] \
        [expr {[dict get $spectrum enob] > 9.75 && [dict get $spectrum enob] < 9.9}] \
        [format %.2f [dict get $spectrum tone_dbfs]]
} -result {1 1 -1.00}

test spectrum-wrong-bin {a tone in another bin than expected fails} -body {
    model_figures::spectrum [record 4096 2007 500.0 313 0.25 3 0.5] 2009
} -returnCodes error -result {the tone lies in bin 2007, not in bin 2009}

test spectrum-length {a record that is not a power of 2 fails} -body {
    model_figures::spectrum [record 4000 1959 500.0 313 0.25] 1959
} -returnCodes error -result {a record of 4000 samples; it must be a power of 2}

test spectrum-bin-range {a tone bin above count/2 fails} -body {
    model_figures::spectrum [record 4096 2007 500.0 313 0.25] 2048
} -returnCodes error -result {tone bin 2048 lies outside 1 to 2047}

test spectrum-pure {a record of nothing but the tone and its harmonics fails} -body {
    model_figures::spectrum [record 64 5 500.0 3 0.0 2 1.0] 5
} -returnCodes error -result {the record holds nothing but the tone and its harmonics}

test spectrum-folding-onto-tone {a tone bin whose harmonic folds onto it fails} -body {
    model_figures::spectrum [record 64 16 500.0 3 1.0] 16
} -returnCodes error -match glob -result {harmonic * folds onto bin *}

cleanupTests
