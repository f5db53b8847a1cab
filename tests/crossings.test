# Tests of the crossings table

package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts crossings.tcl]

set printed {phases ss_hot: clkc_fall_min_ns=2.75, clkc_fall_max_ns=2.8, clkc_glitch_v=1.4046e-05
row phases_clkc_early, met on the schematic: 2.75 ns (at least 2) at ss_hot
row phases_clkc_late, missed on the schematic: 4.2 ns (at most 4) at ss_hot
Not a sign-off. Schematic of phases; runs in build/signoff/crossings.sim.phases/spec}

test parse-rows {figures and each row's verdict in order} -body {
    crossings::parse phases ss_hot $printed
} -result {{clkc_fall_min_ns=2.75, clkc_fall_max_ns=2.8, clkc_glitch_v=1.4046e-05} {{phases_clkc_early met {2.75 ns (at least 2)}} {phases_clkc_late missed {4.2 ns (at most 4)}}}}

test parse-several-values {a row judged on several values keeps its worst} -body {
    lindex [crossings::parse bitswitch fs "bitswitch fs: gap_ns=0.68..1.54\nrow bitswitch_break_before_make, met on the schematic: 0.68 ns (at least 0.2) at fs; 3 values from 0.68 to 1.54"] 1
} -result {{bitswitch_break_before_make met {0.68 ns (at least 0.2)}}}

test line-format {a table line names corner, bench and verdicts} -body {
    crossings::line ss_hot phases [crossings::parse phases ss_hot $printed]
} -result {| ss_hot | phases | phases_clkc_early met (2.75 ns (at least 2)), phases_clkc_late missed (4.2 ns (at most 4)) | clkc_fall_min_ns=2.75, clkc_fall_max_ns=2.8, clkc_glitch_v=1.4046e-05 |}

test line-no-row {a bench without rows says so} -body {
    crossings::line fs cdac [list {unit_ff=2.6} {}]
} -result {| fs | cdac | no row | unit_ff=2.6 |}

test parse-other-corner {a verdict at another corner fails} -body {
    crossings::parse phases ff_cold [string map {ss_hot ff_cold} [lindex [split $printed \n] 0]]\n[lindex [split $printed \n] 1]
} -returnCodes error -match glob -result {*judged at ss_hot*}

test parse-missing {output without the figure line fails} -body {
    crossings::parse phases ss_hot "ngspice: error"
} -returnCodes error -match glob -result {no figures*}

test corners-read {the crossing corners with their supplies} -body {
    set result {}
    foreach corner [crossings::corners [file join [file dirname [info script]] .. benches crossings.toml]] {
        dict with corner {
            lappend result "$name $process $vdd $vddd $temp $res"
        }
    }
    set result
} -result {{ss_hot ss 1.7 1.7 125 typical} {ff_cold ff 1.9 1.9 -40 typical} {ff_hot_low ff 1.7 1.7 125 typical} {sf sf 1.8 1.8 27 typical} {fs fs 1.8 1.8 27 typical} {ff_rc_high ff 1.9 1.9 125 high} {ss_rc_low ss 1.7 1.7 -40 low} {vddd_high tt 1.7 1.9 27 typical} {vddd_low tt 1.9 1.7 27 typical}}

test corners-garbled {a corner without its vddd fails} -body {
    set path [makeFile "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nparams = {vref = 0.9}\n" bad.toml]
    crossings::corners $path
} -returnCodes error -match glob -result {*no vddd*}

cleanupTests
