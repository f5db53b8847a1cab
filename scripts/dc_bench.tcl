# dc bench: eight DC inputs converted on transistors, then in the model with the block
# simulations of the same run, and the model's codes less the transistor codes

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]
source [file join [file dirname [file normalize [info script]]] read_codes.tcl]

namespace eval dc_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable conversions 8
}

# Figure lines of the model's codes against the transistor records: each code and
# the model's code less the transistor code, under the record's range
proc dc_bench::agreement {records codes} {
    if {[llength $records] != [llength $codes]} {
        error "[llength $records] transistor records against [llength $codes] model codes"
    }
    set lines {}
    foreach record $records code $codes {
        set name [read_codes::range_name [dict get $record extended]]
        lappend lines "model_code_$name = $code"
        lappend lines "agreement_${name}_lsb = [expr {$code - [dict get $record code]}]"
    }
    return $lines
}

# Input common mode of a run that sets the parameter vcm (make common-mode), within
# the datasheet's 0.55 V to 0.65 V
proc dc_bench::common_mode {value} {
    if {![string is double -strict $value] || $value < 0.55 || $value > 0.65} {
        error "input common mode '$value' is not a number from 0.55 to 0.65 V"
    }
    return $value
}

proc dc_bench::main {} {
    global env
    variable root
    variable conversions
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VREF SIGNOFF_VDDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set run $env(SIGNOFF_DIR)
    set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 0}]
    set label "$env(SIGNOFF_CORNER), [expr {$sample ? "mismatch sample $sample" : "nominal devices"}]"

    # Transistors
    # The deck writes conversions.dat into the folder it runs in.
    set deck [file join $run dc.sp]
    set log [file join $run dc.log]
    set changes [list ".include plumsar_bench.spice" ".include [file join $root benches plumsar_bench.spice]"]
    if {[info exists env(SIGNOFF_VCM)]} {
        lappend changes ".param vcm=0.6" ".param vcm=[common_mode $env(SIGNOFF_VCM)]"
    }
    model_params::write_deck benches/dc.sp $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $changes
    set here [pwd]
    cd $run
    try {
        model_params::simulate $deck $log
    } finally {
        cd $here
    }
    set records [read_codes::conversions [file join $run conversions.dat] $env(SIGNOFF_VREF) $env(SIGNOFF_VDDD)]
    if {[llength $records] != $conversions} {
        error "[llength $records] conversions found on transistors, $conversions expected"
    }
    foreach line [read_codes::figures dc $records] {
        puts $line
    }
    puts "cpu_s = [read_codes::cpu_seconds $log]"

    # Model, with parameters from the extracted blocks of this run
    set params [model_params::measure $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set path [file join $run model.params]
    model_params::write_file $path $params $env(SIGNOFF_TEMP) $env(SIGNOFF_VREF) $label
    set inputs [file join $run dc_inputs.txt]
    set channel [open $inputs w]
    foreach record $records {
        puts $channel [format "%.6f %d" [dict get $record vd] [dict get $record extended]]
    }
    close $channel
    model_bench::compile $run dc
    set codes [file join $run dc_model.txt]
    model_bench::simulate $run dc [file join $run dc_model.log] +model_params=$path +inputs=$inputs +out=$codes
    foreach line [agreement $records [model_figures::read_codes $codes [llength $records]]] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch dc_bench::main message]} {
        puts stderr "dc_bench: $message"
        exit 1
    }
}
