# Tests of the dc bench's model half: the model's dc testbench and the agreement of
# model and transistor codes (model_figures.test tests the reader of the codes)

package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts dc_bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dc_bench_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

model_bench::compile $scratch dc
set runs [file join $scratch runs]
file mkdir $runs
set ideal [file join $root tests cases model_ideal.params]

proc convert {params lines} {
    set inputs [makeFile [join $lines "\n"] inputs.txt]
    set out [file join $::runs codes.txt]
    file delete $out
    model_bench::simulate $::scratch dc [file join $::runs dc.log] \
        +model_params=$params +inputs=$inputs +out=$out
    return [model_figures::read_codes $out [llength $lines]]
}

proc record {code extended} {
    dict create code $code extended $extended vd 0.0 ideal 0 time 0 rippled 0
}

# the dc bench's eight inputs, whose ideal codes read_codes::ideal_code gives
test model-ideal-codes {the ideal model converts the dc inputs to their ideal codes, with the range changed between them} -body {
    convert $ideal {{-0.8713 0} {-0.2537 0} {0.4012 0} {0.8873 0} {-1.183 1} {-0.5561 1} {0.1877 1} {1.1609 1}}
} -result {16 367 740 1016 7 274 592 1007}

test model-range-back {the range returns to normal after an extended conversion} -body {
    convert $ideal {{0.4012 1} {0.4012 0} {0.4012 1}}
} -result {683 740 683}

test model-garbled-input {an input line without its range fails} -body {
    convert $ideal {{0.4012 0} {0.2}}
} -returnCodes error -match glob -result {*not 'Vd range'*}

test model-bad-range {a range other than 0 or 1 fails} -body {
    convert $ideal {{0.4012 2}}
} -returnCodes error -match glob -result {*not 'Vd range'*}

test model-no-input {an empty input file fails} -body {
    convert $ideal {}
} -returnCodes error -match glob -result {*holds no input*}

test agreement-sign {agreement is the model's code less the transistor code, under each record's range} -body {
    dc_bench::agreement [list [record 500 0] [record 700 1]] {501 698}
} -result {{model_code_normal = 501} {agreement_normal_lsb = 1} {model_code_extended = 698} {agreement_extended_lsb = -2}}

test agreement-order {the other way round the signs swap} -body {
    dc_bench::agreement [list [record 501 0] [record 698 1]] {500 700}
} -result {{model_code_normal = 500} {agreement_normal_lsb = -1} {model_code_extended = 700} {agreement_extended_lsb = 2}}

test agreement-count {fewer model codes than records fail} -body {
    dc_bench::agreement [list [record 500 0] [record 700 1]] {501}
} -returnCodes error -match glob -result {*2 transistor records against 1 model codes*}

test common-mode-ends {both ends of the datasheet's common mode are taken} -body {
    list [dc_bench::common_mode 0.55] [dc_bench::common_mode 0.65]
} -result {0.55 0.65}

test common-mode-outside {a common mode outside 0.55 V to 0.65 V fails, below and above} -body {
    list [catch {dc_bench::common_mode 0.5}] [catch {dc_bench::common_mode 0.7}]
} -result {1 1}

test common-mode-garbled {a common mode that is not a number fails} -body {
    dc_bench::common_mode 0.55V
} -returnCodes error -match glob -result {*not a number from 0.55 to 0.65 V*}

test common-mode-deck {the deck's common mode line is there once, so a run at another common mode replaces it} -body {
    set deck [file join $scratch dc_cm.sp]
    model_params::write_deck benches/dc.sp $deck header.spice netlist.spice [list ".param vcm=0.6" ".param vcm=0.55"]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^\.param vcm=} $text] [regexp -all -line {^\.param vcm=0.55$} $text] [regexp -all {\{vcm[+-]vd[0-7]/2\}} $text]
} -result {1 1 30}

cleanupTests
file delete -force $scratch
