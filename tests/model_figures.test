# Tests of the DNL and SNDR that the model bench computes

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_figures.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_figures_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1)}]

# Transition levels T(1) to T(1023) of an ideal ramp of 1.758 mV steps from -0.9 V,
# with code D widened by delta LSB for each pair in changes
proc ramp {changes {lsb 1.758e-3}} {
    set levels {}
    set shift 0.0
    for {set code 1} {$code <= 1023} {incr code} {
        if {[dict exists $changes [expr {$code - 1}]]} {
            set shift [expr {$shift + [dict get $changes [expr {$code - 1}]]}]
        }
        lappend levels [expr {-0.9 + ($code + $shift) * $lsb}]
    }
    return $levels
}

proc rounded {result} {
    lassign $result dnl code
    list [format %.4f $dnl] $code
}

proc transition_lines {levels} {
    set lines {}
    set code 1
    foreach level $levels {
        lappend lines "$code $level"
        incr code
    }
    return $lines
}

# Tone of amplitude a in bin m over n samples, a second of amplitude b in bin m2,
# and a DC offset
proc tones {n m a m2 b {offset 0.0}} {
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {$offset + $a * sin(2 * $::pi * $m * $i / $n + 0.3)
            + $b * sin(2 * $::pi * $m2 * $i / $n + 1.1)}]
    }
    return $samples
}

test dnl-ideal {an ideal ramp has no DNL} -body {
    expr {abs([lindex [model_figures::worst_dnl [ramp {}]] 0]) < 1e-9}
} -result 1

test dnl-wide {code 300 half an LSB wide reads +0.5 LSB there} -body {
    rounded [model_figures::worst_dnl [ramp {300 0.5}]]
} -result {0.4993 300}

test dnl-narrow {code 300 half an LSB narrow reads -0.5 LSB there} -body {
    rounded [model_figures::worst_dnl [ramp {300 -0.5}]]
} -result {-0.4998 300}

test dnl-double {code 41 twice as wide reads +1 LSB} -body {
    rounded [model_figures::worst_dnl [ramp {41 1.0}]]
} -result {0.9980 41}

test dnl-scale {the LSB comes from the record, so a ramp of twice the step gives the same DNL} -body {
    rounded [model_figures::worst_dnl [ramp {300 0.5} 3.516e-3]]
} -result {0.4993 300}

test dnl-positive-first {a larger positive DNL wins over a smaller negative one after it} -body {
    rounded [model_figures::worst_dnl [ramp {200 0.5 700 -0.3}]]
} -result {0.4997 200}

test dnl-negative-first {a larger negative DNL wins over a smaller positive one after it} -body {
    rounded [model_figures::worst_dnl [ramp {200 -0.5 700 0.3}]]
} -result {-0.4999 200}

test dnl-positive-last {a larger positive DNL after a smaller negative one wins} -body {
    rounded [model_figures::worst_dnl [ramp {200 -0.3 700 0.5}]]
} -result {0.4997 700}

test dnl-negative-last {a larger negative DNL after a smaller positive one wins} -body {
    rounded [model_figures::worst_dnl [ramp {200 0.3 700 -0.5}]]
} -result {-0.4999 700}

test dnl-missing-code {a missing code reads -1 LSB} -body {
    rounded [model_figures::worst_dnl [ramp {512 -1.0}]]
} -result {-1.0000 512}

test dnl-falling {a level below the one before fails} -body {
    model_figures::worst_dnl [ramp {512 -1.5}]
} -returnCodes error -result {the level of code 513 lies below that of code 512}

test dnl-short {1022 levels fail} -body {
    model_figures::worst_dnl [lrange [ramp {}] 1 end]
} -returnCodes error -result {1022 transition levels, not 1023}

test dnl-reversed {levels that fall from code 1 to code 1023 fail} -body {
    model_figures::worst_dnl [lreverse [ramp {}]]
} -returnCodes error -result {the transition levels do not rise from code 1 to code 1023}

test transitions-file {a file of transition levels reads back as its levels} -body {
    set levels [ramp {300 0.5}]
    set read [model_figures::read_transitions [makeFile [join [transition_lines $levels] "\n"] ramp.txt]]
    list [llength $read] [expr {[lindex $read 299] == [lindex $levels 299]}]
} -result {1023 1}

test transitions-missing {a file without code 700 fails} -body {
    set lines [lreplace [transition_lines [ramp {}]] 699 699]
    model_figures::read_transitions [makeFile [join $lines "\n"] missing.txt]
} -returnCodes error -match glob -result {*'701 *' where code 700 was due}

test transitions-truncated {a file that stops at code 1000 fails} -body {
    set lines [lrange [transition_lines [ramp {}]] 0 999]
    model_figures::read_transitions [makeFile [join $lines "\n"] short.txt]
} -returnCodes error -match glob -result {*holds codes 1 to 1000, not 1 to 1023}

test transitions-garbled {a level that is not a number fails} -body {
    model_figures::read_transitions [makeFile "1 -0.898\n2 -0.896x\n" garbled.txt]
} -returnCodes error -match glob -result {*the level of code 2 is not a number: '-0.896x'}

test transitions-nan {a level of nan fails} -body {
    model_figures::read_transitions [makeFile "1 -0.898\n2 nan\n" nan.txt]
} -returnCodes error -match glob -result {*the level of code 2 is not a number*}

test transitions-no-file {a file that does not exist fails} -body {
    model_figures::read_transitions [file join $scratch no_such.txt]
} -returnCodes error -match glob -result {cannot read *}

test sndr-known {a tone 60 dB above a second tone reads 60 dB} -body {
    format %.3f [model_figures::sndr [tones 4096 2007 500.0 313 0.5] 2007]
} -result 60.000

test sndr-double {a second tone twice as large reads 6.02 dB less} -body {
    format %.3f [model_figures::sndr [tones 4096 2007 500.0 313 1.0] 2007]
} -result 53.979

test sndr-offset {a DC offset does not count} -body {
    format %.3f [model_figures::sndr [tones 4096 2007 500.0 313 0.5 512.0] 2007]
} -result 60.000

test sndr-quantised {an ideal 10-bit code of a -1 dBFS sine reads about 61 dB} -body {
    set codes {}
    foreach value [tones 4096 2007 [expr {512 * pow(10, -1 / 20.0)}] 1 0.0 512.0] {
        lappend codes [expr {int(floor($value))}]
    }
    set sndr [model_figures::sndr $codes 2007]
    expr {$sndr > 60.6 && $sndr < 61.3}
} -result 1

test sndr-wrong-bin {a tone in another bin than expected fails} -body {
    model_figures::sndr [tones 4096 2007 500.0 313 0.5] 2009
} -returnCodes error -result {the tone lies in bin 2007, not in bin 2009}

test sndr-larger-spur {a spur above the tone fails} -body {
    model_figures::sndr [tones 4096 2007 0.5 313 500.0] 2007
} -returnCodes error -result {the tone lies in bin 313, not in bin 2007}

test sndr-length {a record that is not a power of 2 fails} -body {
    model_figures::sndr [tones 4000 1959 500.0 313 0.5] 1959
} -returnCodes error -result {a record of 4000 samples; it must be a power of 2}

test sndr-pure {a record of nothing but the tone fails} -body {
    model_figures::sndr [tones 64 5 500.0 3 0.0] 5
} -returnCodes error -result {the record holds nothing but the tone}

test codes-file {a file of codes reads back} -body {
    model_figures::read_codes [makeFile "512\n0\n1023\n" codes.txt] 3
} -result {512 0 1023}

test codes-garbled {a code that is not an integer fails} -body {
    model_figures::read_codes [makeFile "512\n51x\n1023\n" codes.txt] 3
} -returnCodes error -match glob -result {*'51x' is not a code}

test codes-range {a code above 1023 fails} -body {
    model_figures::read_codes [makeFile "512\n1024\n1023\n" codes.txt] 3
} -returnCodes error -match glob -result {*'1024' is not a code}

test codes-short {a record one code short fails} -body {
    model_figures::read_codes [makeFile "512\n511\n" codes.txt] 3
} -returnCodes error -match glob -result {*holds 2 codes, not 3}

test codes-no-file {a record that does not exist fails} -body {
    model_figures::read_codes [file join $scratch no_such.txt] 4096
} -returnCodes error -match glob -result {cannot read *}

cleanupTests
file delete -force $scratch
