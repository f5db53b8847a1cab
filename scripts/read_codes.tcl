# Output codes of whole-converter benches, read from ngspice wrdata tables

namespace eval read_codes {
    variable clock_ns 62.5
    # done rises 10.5 cycles after the sampling instant
    variable latency_ns 656.25
    variable bits {data9 data8 data7 data6 data5 data4 data3 data2 data1 data0}
}

# Column name as written by wrdata, without v( )
proc read_codes::column_name {word} {
    if {[regexp {^v\((.+)\)$} $word -> inner]} {
        return $inner
    }
    return $word
}

# Whole text of a file the benches wrote
proc read_codes::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Table with a header line of vector names and one row a time point
proc read_codes::read_table {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[llength $lines] < 2} {
        error "$path has no data rows"
    }

    set names {}
    foreach word [lindex $lines 0] {
        lappend names [column_name $word]
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is [lindex $names 0], not time"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] fields, header has [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return [list $names $rows]
}

proc read_codes::column_index {names name path} {
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "$path has no column $name"
    }
    return $index
}

# Linear interpolation of one column at time t
proc read_codes::value_at {rows index t} {
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$t < [lindex $first 0] || $t > [lindex $last 0]} {
        error "time $t lies outside the table"
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $index]
    set v1 [lindex $rows $high $index]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times at which a column rises through a threshold
proc read_codes::rising_edges {rows index threshold} {
    set edges {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $index]
        set v1 [lindex $row $index]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        }
        set previous $row
    }
    return $edges
}

proc read_codes::ideal_code {vd vref extended} {
    set full_scale [expr {$extended ? 4.0 / 3.0 * $vref : $vref}]
    set lsb [expr {2.0 * $full_scale / 1024}]
    set code [expr {int(floor($vd / $lsb)) + 512}]
    return [expr {min(1023, max(0, $code))}]
}

# One record per done pulse: range, Vd at the sampling instant, code, ideal code
proc read_codes::conversions {path vref vddd} {
    variable clock_ns
    variable latency_ns
    variable bits

    lassign [read_table $path] names rows
    set done [column_index $names done $path]
    set inp [column_index $names inp_src $path]
    set inn [column_index $names inn_src $path]
    set range [column_index $names range_src $path]
    set bit_columns {}
    foreach bit $bits {
        lappend bit_columns [column_index $names $bit $path]
    }
    set ripple [lsearch -exact $names ripple_on]

    set half [expr {$vddd / 2.0}]
    set records {}
    foreach edge [rising_edges $rows $done $half] {
        set read_time [expr {$edge + $clock_ns / 2 * 1e-9}]
        set sample_time [expr {$edge - $latency_ns * 1e-9}]

        set code 0
        foreach column $bit_columns bit $bits {
            set level [value_at $rows $column $read_time]
            if {$level > 0.2 * $vddd && $level < 0.8 * $vddd} {
                error "$bit is at $level V at [format %.4g $read_time] s, neither 0 nor 1"
            }
            set code [expr {2 * $code + ($level > $half)}]
        }

        set vd [expr {[value_at $rows $inp $sample_time] - [value_at $rows $inn $sample_time]}]
        set extended [expr {[value_at $rows $range $sample_time] > $half}]
        set rippled 0
        if {$ripple >= 0} {
            set rippled [expr {[value_at $rows $ripple $sample_time] > 0.5}]
        }
        lappend records [dict create time $edge vd $vd extended $extended rippled $rippled \
            code $code ideal [ideal_code $vd $vref $extended]]
    }
    return $records
}

proc read_codes::range_name {extended} {
    return [expr {$extended ? "extended" : "normal"}]
}

# Figure lines for one bench
proc read_codes::figures {mode records} {
    set lines {}
    switch -- $mode {
        function {
            foreach record $records {
                lappend lines "code = [dict get $record code]"
                lappend lines "error_lsb = [expr {[dict get $record code] - [dict get $record ideal]}]"
            }
        }
        dc {
            foreach record $records {
                set name [range_name [dict get $record extended]]
                lappend lines "code_$name = [dict get $record code]"
                lappend lines "error_${name}_lsb = [expr {[dict get $record code] - [dict get $record ideal]}]"
            }
        }
        ripple {
            # one range a deck: a quiet conversion first, then the rippled ones
            set quiet ""
            foreach record $records {
                if {[dict get $record extended] != [dict get [lindex $records 0] extended]} {
                    error "conversions in both ranges in one ripple deck"
                }
                if {![dict get $record rippled]} {
                    if {$quiet ne ""} {
                        error "two quiet conversions"
                    }
                    set quiet [dict get $record code]
                    lappend lines "quiet_code = $quiet"
                    continue
                }
                if {$quiet eq ""} {
                    error "rippled conversion comes before the quiet conversion"
                }
                lappend lines "code = [dict get $record code]"
                lappend lines "shift_lsb = [expr {[dict get $record code] - $quiet}]"
            }
        }
        default {
            error "unknown mode $mode"
        }
    }
    return $lines
}

# CPU seconds from ngspice's rusage line in the run log
proc read_codes::cpu_seconds {path} {
    set text [read_text $path]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "$path has no analysis time"
    }
    return $seconds
}

proc read_codes::main {arguments} {
    set options [dict create --mode "" --expect "" --file "" --log "" \
        --vref [expr {[info exists ::env(SIGNOFF_VREF)] ? $::env(SIGNOFF_VREF) : ""}] \
        --vddd [expr {[info exists ::env(SIGNOFF_VDDD)] ? $::env(SIGNOFF_VDDD) : ""}]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        dict set options --file [file join $::env(SIGNOFF_DIR) conversions.dat]
        dict set options --log [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {[llength $arguments] % 2} {
        error "usage: read_codes.tcl --mode function|dc|ripple --expect N ?--file F? ?--log F? ?--vref V? ?--vddd V?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {--mode --expect --file --vref --vddd} {
        if {[dict get $options $key] eq ""} {
            error "$key is not given"
        }
    }

    set records [conversions [dict get $options --file] [dict get $options --vref] [dict get $options --vddd]]
    if {[llength $records] != [dict get $options --expect]} {
        error "[llength $records] conversions found, [dict get $options --expect] expected"
    }
    foreach line [figures [dict get $options --mode] $records] {
        puts $line
    }
    if {[dict get $options --log] ne ""} {
        puts "cpu_s = [cpu_seconds [dict get $options --log]]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {read_codes::main $::argv} message]} {
        puts stderr "read_codes: $message"
        exit 1
    }
}
