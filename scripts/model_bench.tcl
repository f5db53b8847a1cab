# model bench: the block simulations of the run's corner and sample, then DNL and SNDR of both ranges on plumsar_model

set here [file dirname [file normalize [info script]]]
source [file join $here model_params.tcl]
source [file join $here model_figures.tcl]
source [file join $here comparator_cpu.tcl]

namespace eval model_bench {
    variable root [file dirname $::here]
    # 2007 cycles in 4096 samples at 1 MS/s is a tone of 489.99 kHz
    variable samples 4096
    variable cycles 2007
}

proc model_bench::compile {run {benches {transitions record}}} {
    variable root
    foreach bench $benches {
        set sources [list [file join $root benches model ${bench}_tb.sv] \
            [file join $root rtl plumsar_model.sv] [file join $root rtl sar_logic.sv]]
        if {[catch {exec iverilog -g2012 -Wno-timescale -I[file join $root benches model] -o [file join $run $bench.vvp] {*}$sources 2>@1} message]} {
            error "iverilog failed on the $bench bench: $message"
        }
    }
}

proc model_bench::simulate {run bench log args} {
    if {[catch {exec vvp -n [file join $run $bench.vvp] {*}$args > $log 2>@1} message]} {
        error "the $bench bench failed, see $log: [lindex [split [model_params::read_text $log] \n] 0]"
    }
    return [model_params::read_text $log]
}

# CPU seconds of this process and of every child that it has waited for
proc model_bench::cpu_seconds {} {
    set ticks 100
    catch {set ticks [exec getconf CLK_TCK]}
    set rest [comparator_cpu::fields [comparator_cpu::read_stat [pid]]]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $rest $index]
    }
    return [expr {double($total) / $ticks}]
}

proc model_bench::main {} {
    global env
    variable samples
    variable cycles
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VREF} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set run $env(SIGNOFF_DIR)
    set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
    set label "$env(SIGNOFF_CORNER), [expr {$sample ? "mismatch sample $sample" : "nominal devices"}]"

    # Parameters
    set params [model_params::measure $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set path [file join $run model.params]
    model_params::write_file $path $params $env(SIGNOFF_TEMP) $env(SIGNOFF_VREF) $label
    foreach name {cpar_p_ff cpar_n_ff offset_cm070_mv offset_cm082_mv noise_cm070_mv noise_cm082_mv} {
        puts [format "%s = %.4f" $name [dict get $params $name]]
    }

    # Model
    compile $run
    foreach {name extended} {normal 0 extended 1} {
        set transitions [file join $run transitions_$name.txt]
        simulate $run transitions [file join $run transitions_$name.log] \
            +model_params=$path +range=$extended +out=$transitions
        lassign [model_figures::worst_dnl [model_figures::read_transitions $transitions]] dnl code
        puts [format "dnl_%s_lsb = %.4f" $name $dnl]
        puts [format "dnl_%s_code = %d" $name $code]

        # Each range and sample draws its own noise
        set seed [expr {4 * $sample + 2 * $extended + 1}]
        set record [file join $run record_$name.txt]
        set log [file join $run record_$name.log]
        set text [simulate $run record $log +model_params=$path +range=$extended +out=$record \
            +samples=$samples +cycles=$cycles +comparator_seed=$seed +sampling_seed=[expr {$seed + 1}]]
        set sndr [model_figures::sndr [model_figures::read_codes $record $samples] $cycles]
        puts [format "sndr_%s_db = %.2f" $name $sndr]
        foreach figure {common_v offset_mv sigma_mv} {
            regsub {_} $figure "_${name}_" shown
            puts [format "%s = %.4f" $shown [model_params::value $text $figure $log]]
        }
    }
    puts [format "cpu_s = %.1f" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch model_bench::main message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
