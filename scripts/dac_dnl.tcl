# DNL and full scale of the differential DAC from the group weights of its two halves

namespace eval dac {}

# A half's weights are eleven positive numbers, C0 to C9 and then the terminating unit.
proc dac::check_weights {name weights} {
    if {[llength $weights] != 11} {
        error "$name has [llength $weights] weights, not 11"
    }
    foreach weight $weights {
        if {![string is double -strict $weight] || !($weight > 0.0 && $weight < 1e300)} {
            error "$name has a weight that is not a positive number: '$weight'"
        }
    }
}

# Level of every code, in units of vref. In the trial of code D the p half has group k
# at vref and the n half has it at vssa when bit k of D is set, so bit k moves the
# differential level by wp_k + wn_k, where w is a group's capacitance over all the
# capacitance of its own top plate.
proc dac::levels {wp wn} {
    dac::check_weights "p half" $wp
    dac::check_weights "n half" $wn
    set levels {}
    for {set code 0} {$code < 1024} {incr code} {
        set level 0.0
        for {set k 0} {$k < 10} {incr k} {
            if {($code >> $k) & 1} {
                set level [expr {$level + [lindex $wp $k] + [lindex $wn $k]}]
            }
        }
        lappend levels $level
    }
    return $levels
}

# The SAR gives code D for an input between levels L(D) and L(D + 1), so the width of
# code D is L(D + 1) - L(D) for D = 1 to 1022 (the end codes are open). With the LSB
# taken as (L(1023) - L(1)) / 1022, DNL(D) = width / LSB - 1. Returns the DNL of the
# largest magnitude, with its sign, and its code.
proc dac::worst_dnl {wp wn} {
    set levels [dac::levels $wp $wn]
    set lsb [expr {([lindex $levels 1023] - [lindex $levels 1]) / 1022.0}]
    if {!($lsb > 0.0)} {
        error "the DAC's levels do not rise from code 1 to code 1023"
    }
    set worst 0.0
    set worst_code 1
    for {set code 1} {$code <= 1022} {incr code} {
        set dnl [expr {([lindex $levels $code+1] - [lindex $levels $code]) / $lsb - 1.0}]
        if {abs($dnl) > abs($worst)} {
            set worst $dnl
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# Differential span of the 1024 codes in units of vref, for a range that samples the
# input on the listed groups (0 to 10). Sampling on a share g of each top plate's
# capacitance and trying level L(D) puts code D's threshold at L(D) / g.
proc dac::span {wp wn sampled} {
    set levels [dac::levels $wp $wn]
    set share 0.0
    foreach k $sampled {
        set share [expr {$share + ([lindex $wp $k] + [lindex $wn $k]) / 2.0}]
    }
    expr {1024.0 * ([lindex $levels 1023] - [lindex $levels 1]) / 1022.0 / $share}
}

# figures that ngspice echoed as "name = value"
proc dac::read_values {path names} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "no value of $name in $path"
        }
        dict set values $name $value
    }
    return $values
}
