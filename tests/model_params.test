# Tests of the model's parameter reading: log values, the block measurement with its
# simulations stubbed, and the parameter file read back by the model

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_params_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Log values

test value-known {a value is read with its sign and exponent} -body {
    model_params::value "x\noffset_cm070_mv = -1.25e-1\ny" offset_cm070_mv log
} -result -1.25e-1

test value-spaces {blanks around the name and the number are allowed} -body {
    model_params::value "  noise_cm082_mv=0.142  " noise_cm082_mv log
} -result 0.142

test value-missing {a value that is not in the log fails} -body {
    model_params::value "offset_cm070_mv = 1" offset_cm082_mv log
} -returnCodes error -result {log has 0 lines of offset_cm082_mv, not one}

test value-twice {a value printed twice fails, even when both agree} -body {
    model_params::value "offset_cm070_mv = 1\noffset_cm070_mv = 1" offset_cm070_mv log
} -returnCodes error -result {log has 2 lines of offset_cm070_mv, not one}

test value-garbled {a value with trailing characters fails} -body {
    model_params::value "offset_cm070_mv = 1.2mV" offset_cm070_mv log
} -returnCodes error -result {offset_cm070_mv in log is not a number: '1.2mV'}

test value-nan {a value of nan fails} -body {
    model_params::value "noise_cm070_mv = nan" noise_cm070_mv log
} -returnCodes error -result {noise_cm070_mv in log is not a number: 'nan'}

test value-inf {an infinite value fails} -body {
    model_params::value "noise_cm070_mv = -inf" noise_cm070_mv log
} -returnCodes error -result {noise_cm070_mv in log is not a number: '-inf'}

test value-empty {a name with no number fails} -body {
    model_params::value "noise_cm070_mv = " noise_cm070_mv log
} -returnCodes error -result {noise_cm070_mv in log is not a number: ''}

# Measurement with stubbed simulations
# The DAC stub gives group k of the p half 2^k fF plus 0.5 fF and the n half 2^k fF,
# with 100 fF and 50 fF of parasitic; the simulation stub answers each deck with the
# offsets and noise set below, and keeps the noise deck for the test to read.
set stub_offsets {}

proc dac_bench::capacitances {run header netlist} {
    set values {}
    foreach half {p n} extra {0.5 0.0} parasitic {100.0 50.0} {
        set total $parasitic
        foreach k {0 1 2 3 4 5 6 7 8 9 10} {
            set c [expr {($k == 10 ? 1.0 : 2.0 ** $k) + $extra}]
            dict set values c_$half$k [expr {$c * 1e-15}]
            set total [expr {$total + $c}]
        }
        dict set values total_$half [expr {$total * 1e-15}]
    }
    return $values
}

proc model_params::simulate {deck log} {
    lassign $::stub_offsets low high
    if {[file tail $deck] eq "offset.sp"} {
        return "offset_cm070_mv = $low\noffset_cm082_mv = $high\n"
    }
    return "noise_cm070_mv = 0.111\nnoise_cm082_mv = 0.142\n"
}

proc measure_with {low high} {
    set ::stub_offsets [list $low $high]
    set run [file join $::scratch run_[incr ::runs]]
    file mkdir $run
    set params [model_params::measure $run header.spice netlist.spice]
    set channel [open [file join $run noise.sp]]
    set deck [read $channel]
    close $channel
    return [list $params $deck]
}

# The trip point that the noise deck holds at each common mode
proc noise_trips {deck} {
    if {![regexp {if \$cmv lt 0.75\s+let trip = (\S+)\s+else\s+let trip = (\S+)\s+end} $deck -> low high]} {
        error "no trip points in the noise deck"
    }
    return [list $low $high]
}

test measure-dac {group weights and parasitics come out in fF, half by half} -body {
    lassign [measure_with 0.0 0.0] params
    lmap name {c_p9_ff c_n9_ff c_p10_ff cpar_p_ff cpar_n_ff} {format %.3f [dict get $params $name]}
} -result {512.500 512.000 1.500 100.000 50.000}

test measure-offsets-low-first {a larger offset at the low common mode stays there, in the parameters and the noise deck} -body {
    lassign [measure_with 1.5 -0.7] params deck
    list [dict get $params offset_cm070_mv] [dict get $params offset_cm082_mv] [noise_trips $deck]
} -result {1.5 -0.7 {0.0015 -0.0007}}

test measure-offsets-high-first {a larger offset at the high common mode stays there, in the parameters and the noise deck} -body {
    lassign [measure_with -0.7 1.5] params deck
    list [dict get $params offset_cm070_mv] [dict get $params offset_cm082_mv] [noise_trips $deck]
} -result {-0.7 1.5 {-0.0007 0.0015}}

test measure-noise {the noise of each common mode is its own} -body {
    lassign [measure_with 0.0 0.0] params
    list [dict get $params noise_cm070_mv] [dict get $params noise_cm082_mv]
} -result {0.111 0.142}

test measure-garbled {an offset log that is not a number stops the measurement} -body {
    measure_with 1.5 garbled
} -returnCodes error -match glob -result {offset_cm082_mv in * is not a number: 'garbled'}

# Parameter file to model
# In a trial the top plates sit near 0.75 V, 5/12 of the way from the 0.70 V
# common mode to the 0.82 V one, so the model's offset there is 0.75 mV with 2 mV
# at the low end and -1 mV at the high end, and 0.25 mV the other way round. The
# top plates move against the input, so that offset moves the 511/512 transition
# down by as much.
set bench [file join $scratch model_tb.vvp]
exec iverilog -g2012 -Wno-timescale -I[file join $root benches model] -o $bench [file join $root tests rtl plumsar_model_tb.sv] \
    [file join $root rtl plumsar_model.sv] [file join $root rtl sar_logic.sv]

proc quiet_params {} {
    set params {}
    set channel [open [file join $::root tests cases model_quiet.params]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number]} {
            dict set params $name $number
        }
    }
    close $channel
    return $params
}

proc ups_with {low high vd_mv} {
    set params [quiet_params]
    dict set params offset_cm070_mv $low
    dict set params offset_cm082_mv $high
    set path [file join $::scratch offsets_[incr ::files].params]
    model_params::write_file $path $params 27 0.9 "test file"
    set output [exec vvp -n $::bench +model_params=$path +conversions=200 +vd_mv=$vd_mv 2>@1]
    if {![regexp -line {^up = (\d+) of 200 } $output -> up]} {
        error "no count in: $output"
    }
    return $up
}

test file-low-first {2 mV at the low common mode and -1 mV at the high one move the transition to -0.75 mV} -body {
    list [ups_with 2.0 -1.0 -1.0] [ups_with 2.0 -1.0 -0.5]
} -result {0 200}

test file-high-first {-1 mV at the low common mode and 2 mV at the high one move the transition to -0.25 mV} -body {
    list [ups_with -1.0 2.0 -0.5] [ups_with -1.0 2.0 0.0]
} -result {0 200}

test file-missing {a parameter missing from the set is not written} -body {
    model_params::write_file [file join $scratch short.params] [dict remove [quiet_params] noise_cm082_mv] 27 0.9 "test file"
} -returnCodes error -match glob -result {*noise_cm082_mv*}

cleanupTests
file delete -force $scratch
