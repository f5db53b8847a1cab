# linearity bench: DNL and INL over every code and a long spectrum of each range on plumsar_model

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval linearity {
    # 16057 cycles in 32768 samples at 1 MS/s is a tone of 490.02 kHz
    variable samples 32768
    variable cycles 16057
}

proc linearity::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc linearity::main {} {
    global env
    variable samples
    variable cycles
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VREF} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ni {"" 0}} {
        error "the linearity bench runs on nominal devices, not on mismatch sample $env(SIGNOFF_SEED)"
    }
    set run $env(SIGNOFF_DIR)

    # Parameters
    set params [model_params::measure $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set path [file join $run model.params]
    model_params::write_file $path $params $env(SIGNOFF_TEMP) $env(SIGNOFF_VREF) "$env(SIGNOFF_CORNER), nominal devices"

    model_bench::compile $run
    set figures {}
    foreach {name extended} {normal 0 extended 1} {
        # Static
        set transitions [file join $run transitions_$name.txt]
        model_bench::simulate $run transitions [file join $run transitions_$name.log] \
            +model_params=$path +range=$extended +out=$transitions
        set static [model_figures::static [model_figures::read_transitions $transitions]]
        set lines {}
        set code 1
        foreach dnl [dict get $static dnl] inl [lrange [dict get $static inl] 0 end-1] {
            lappend lines [format "%d %.5f %.5f" $code $dnl $inl]
            incr code
        }
        write_lines [file join $run static_$name.txt] $lines
        lassign [model_figures::worst [dict get $static dnl]] dnl dnl_code
        lassign [model_figures::worst [dict get $static inl]] inl inl_code
        lappend figures [format "dnl_%s_lsb = %.4f" $name $dnl] [format "dnl_%s_code = %d" $name $dnl_code] \
            [format "inl_%s_lsb = %.4f" $name $inl] [format "inl_%s_code = %d" $name $inl_code]

        # Dynamic, with the seeds of the model bench's nominal run
        set seed [expr {2 * $extended + 1}]
        set record [file join $run record_$name.txt]
        model_bench::simulate $run record [file join $run record_$name.log] +model_params=$path \
            +range=$extended +out=$record +samples=$samples +cycles=$cycles \
            +comparator_seed=$seed +sampling_seed=[expr {$seed + 1}]
        set spectrum [model_figures::spectrum [model_figures::read_codes $record $samples] $cycles]
        set lines {}
        set bin 1
        foreach level [dict get $spectrum dbfs] {
            lappend lines [format "%d %.1f %.2f" $bin [expr {1.0e6 * $bin / $samples}] $level]
            incr bin
        }
        write_lines [file join $run spectrum_$name.txt] $lines
        foreach figure {sndr snr sfdr thd} {
            lappend figures [format "%s_%s_db = %.2f" $figure $name [dict get $spectrum $figure]]
        }
        lappend figures [format "enob_%s_bits = %.3f" $name [dict get $spectrum enob]] \
            [format "tone_%s_dbfs = %.2f" $name [dict get $spectrum tone_dbfs]] \
            [format "spur_%s_hz = %.1f" $name [expr {1.0e6 * [dict get $spectrum spur_bin] / $samples}]]
    }
    lappend figures "samples = $samples" [format "tone_hz = %.1f" [expr {1.0e6 * $cycles / $samples}]] \
        [format "cpu_s = %.1f" [model_bench::cpu_seconds]]
    write_lines [file join $run linearity.txt] $figures
    puts [join $figures "\n"]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch linearity::main message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
