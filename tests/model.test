# Tests of plumsar_model in Icarus: noise scale, conversions around a transition, parameter file

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set bench [file join $scratch model_tb.vvp]
exec iverilog -g2012 -Wno-timescale -I[file join $root benches model] -o $bench [file join $root tests rtl plumsar_model_tb.sv] \
    [file join $root rtl plumsar_model.sv] [file join $root rtl sar_logic.sv]

proc run {params args} {
    exec vvp -n $::bench +model_params=$params {*}$args 2>@1
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Conversions that went to 512 or above
proc ups {params vd_mv} {
    set output [run $params +conversions=4000 +vd_mv=$vd_mv]
    if {![regexp -line {^up = (\d+) of 4000 } $output -> up]} {
        error "no count in: $output"
    }
    return $up
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# A parameter file made from the ideal one with one line replaced, added or dropped
proc variant {name from to} {
    set channel [open [file join $::cases model_ideal.params]]
    set text [read $channel]
    close $channel
    makeFile [regsub -line $from $text $to] $name.params
}

set ideal [file join $cases model_ideal.params]
set quiet [file join $cases model_quiet.params]

test draw-scale {a sigma of 0.3 mV draws 0.3 mV rms with no mean, from both sources} -body {
    set output [run $ideal +draws=100000 +sigma_mv=0.3]
    list [within [figure $output comparator_rms_mv] 0.297 0.303] \
        [within [figure $output comparator_mean_mv] -0.003 0.003] \
        [within [figure $output sampling_rms_mv] 0.297 0.303]
} -result {1 1 1}

test on-transition {with 0.3 mV of comparator noise an input on the 511/512 transition goes up about half the time} -body {
    within [ups $ideal 0] 1900 2100
} -result 1

test sigma-above {1 sigma above the transition goes up 84 % of the time} -body {
    within [ups $ideal 0.3] 3280 3450
} -result 1

test sigma-below {1 sigma below the transition goes up 16 % of the time} -body {
    within [ups $ideal -0.3] 550 720
} -result 1

test quiet-above {with no noise every conversion 1 sigma above goes up} -body {
    ups $quiet 0.3
} -result 4000

test quiet-below {with no noise no conversion 1 sigma below goes up} -body {
    ups $quiet -0.3
} -result 0

test params-missing-file {a parameter file that does not exist stops the run} -body {
    run [file join $scratch no_such.params] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*cannot read the parameter file*}

test params-garbled {a value with trailing characters stops the run} -body {
    run [variant garbled {^noise_cm082_mv = .*$} {noise_cm082_mv = 0.3x}] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*line 29 is not 'name = number'*}

test params-nan {a value of nan stops the run} -body {
    run [variant nan {^c_n4_ff = .*$} {c_n4_ff = nan}] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*is not 'name = number'*}

test params-missing-name {a parameter left out stops the run} -body {
    run [variant missing {^temp_c = .*\n} {}] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*has no temp_c*}

test params-twice {a parameter given twice stops the run} -body {
    run [variant twice {^vref_v = .*$} "vref_v = 0.9\nvref_v = 0.9"] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*vref_v given twice*}

test params-unknown {an unknown parameter stops the run} -body {
    run [variant unknown {^cpar_n_ff = .*$} "cpar_n_ff = 0\ncpar_x_ff = 0"] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*unknown parameter cpar_x_ff*}

test params-negative {a group of no capacitance stops the run} -body {
    run [variant negative {^c_p7_ff = .*$} {c_p7_ff = -128}] +draws=10 +sigma_mv=0.3
} -returnCodes error -match glob -result {*group 7 has no positive capacitance*}

test params-none {no parameter file at all stops the run} -body {
    exec vvp -n $bench +draws=10 +sigma_mv=0.3 2>@1
} -returnCodes error -match glob -result {*no +model_params=FILE*}

cleanupTests
file delete -force $scratch
