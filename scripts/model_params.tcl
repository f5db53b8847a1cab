# Block simulations that give plumsar_model its parameters, and the file that it reads

source [file join [file dirname [file normalize [info script]]] dac_bench.tcl]

namespace eval model_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable groups {0 1 2 3 4 5 6 7 8 9 10}
}

proc model_params::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The one line "name = number" of a log
proc model_params::value {text name path} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$path has [expr {[llength $found] / 2}] lines of $name, not one"
    }
    set number [lindex $found 1]
    if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
        error "$name in $path is not a number: '$number'"
    }
    return $number
}

# lines with each pair of changes made: a line, which must occur exactly once
# (leading and trailing blanks aside), and the lines that replace it; source names
# the file in the error
proc model_params::replace_lines {lines changes source} {
    foreach {line replacement} $changes {
        set found [lsearch -all -exact [lmap text $lines {string trim $text}] $line]
        if {[llength $found] != 1} {
            error "$source holds [llength $found] lines '$line', not one"
        }
        set lines [lreplace $lines $found $found {*}[split $replacement "\n"]]
    }
    return $lines
}

# A deck of the project with the run's models and cells: its title, the header,
# the netlist and the kit's standard cells, then its body. Each pair of changes is
# a line of the body, which must occur exactly once, and the lines that replace it.
# A control section given replaces the deck's own.
proc model_params::write_deck {bench path header netlist changes {control ""}} {
    global env
    variable root
    set lines [split [string map [list {$ROOT} $root] [read_text [file join $root $bench]]] "\n"]
    set body [lrange $lines 1 end]
    if {$control ne ""} {
        set start [lsearch -regexp $body {^\.control\s*$}]
        if {$start < 0} {
            error "$bench has no .control line"
        }
        set body [concat [lrange $body 0 $start-1] [split $control "\n"] [list .end]]
    }
    set body [replace_lines $body $changes $bench]
    set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $cells"
    puts $channel [join $body "\n"]
    close $channel
}

proc model_params::simulate {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck, see $log: [lindex [split $message \n] 0]"
    }
    set text [read_text $log]
    if {[regexp -line {^\s*(Error|ERROR|Fatal)\b|error:|failed!|Timestep too small|aborted} $text line]} {
        error "ngspice reported '$line', see $log"
    }
    return $text
}

# Offset search
# The search of the offset bench, at both ends of the common mode and after a low
# decision only, which halves its cost. Its hysteresis is under 0.02 mV, and a
# trip point outside the range stops the run rather than clipping.
proc model_params::offset_control {} {
    return {.control
set num_threads=1
save v(comp) v(q) v(vdda)
set preset = 0.05
set range = 0.016
set steps = 10
foreach cmv 0.70 0.82
  let low = -$range
  let high = $range
  set low = "$&low"
  set high = "$&high"
  repeat $steps
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let vp = $cmv + $middle/2
    let vn = $cmv - $middle/2
    alter vsetp dc = $&vp
    alter vsetn dc = $&vn
    let bp = 0.45 - $preset
    let bn = 0.45 + $preset
    alter @vbotp[pwl] = [ 0 0.45 1n 0.45 1.5n $&bp 36.75n $&bp 37.25n 0.45 ]
    alter @vbotn[pwl] = [ 0 0.45 1n 0.45 1.5n $&bn 36.75n $&bn 37.25n 0.45 ]
    tran 10p 110n 0 0.1n
    meas tran before find v(comp) at=35n
    meas tran after find v(q) at=101n
    let logic = v(vdda)[0]/2
    if before gt logic
      echo "error: the first decision did not leave comp low"
      quit 1
    end
    if after gt logic
      set high = $middle
    else
      set low = $middle
    end
  end
  let trip = 500*($low + $high)
  let margin = 1000*$range - abs(trip)
  if margin lt 0.1
    echo "error: trip point outside the search range"
    quit 1
  end
  if $cmv lt 0.75
    echo "offset_cm070_mv = $&trip"
  else
    echo "offset_cm082_mv = $&trip"
  end
end
.endc}
}

# Parameters of the extracted cdac and comparator in the run's folder: every group's
# capacitance to its top plate and each top plate's parasitic in fF, and the
# comparator's offset and noise in mV at both ends of the common mode
proc model_params::measure {run header netlist} {
    variable groups

    # DAC
    set values [dac_bench::capacitances $run $header $netlist]
    set params {}
    foreach half {p n} {
        set sum 0.0
        foreach k $groups {
            set c [dict get $values c_$half$k]
            dict set params c_$half${k}_ff [expr {$c * 1e15}]
            set sum [expr {$sum + $c}]
        }
        dict set params cpar_${half}_ff [expr {([dict get $values total_$half] - $sum) * 1e15}]
    }

    # Offset
    set deck [file join $run offset.sp]
    set log [file join $run offset.log]
    write_deck benches/offset.sp $deck $header $netlist {} [offset_control]
    set text [simulate $deck $log]
    foreach name {offset_cm070_mv offset_cm082_mv} {
        dict set params $name [value $text $name $log]
    }

    # Noise
    # The noise bench fires the comparator with 1 mV and then holds it balanced at
    # 0 V, which a sample of a few mV offset defeats. Both inputs are taken from the
    # sample's trip point instead: the hold at it, and the firing input 2 mV above
    # it, because the first decision of the noise bench trips up to 0.8 mV away
    # from the second decision that the offset search judges. The bench refers its
    # figure to a source behind 2.7 pF, about the capacitance of a top plate, so the
    # model adds it at the top plate unchanged.
    set low [expr {[dict get $params offset_cm070_mv] * 1e-3}]
    set high [expr {[dict get $params offset_cm082_mv] * 1e-3}]
    set firing [string map [list LOW $low HIGH $high] {if $cmv lt 0.75
  let trip = LOW
else
  let trip = HIGH
end
let firing = trip + 2e-3
alter vdiff dc = $&firing}]
    set balanced [string map [list LOW $low HIGH $high] {if $cmv lt 0.75
  alter vdiff dc = LOW
else
  alter vdiff dc = HIGH
end}]
    set deck [file join $run noise.sp]
    set log [file join $run noise.log]
    write_deck benches/noise.sp $deck $header $netlist [list "alter vdiff dc = 1e-3" $firing "alter vdiff dc = 0" $balanced]
    set text [simulate $deck $log]
    foreach name {noise_cm070_mv noise_cm082_mv} {
        dict set params $name [value $text $name $log]
    }
    return $params
}

proc model_params::write_file {path params temperature vref label} {
    variable groups
    set names {}
    foreach half {p n} {
        foreach k $groups {
            lappend names c_$half${k}_ff
        }
    }
    lappend names cpar_p_ff cpar_n_ff offset_cm070_mv offset_cm082_mv noise_cm070_mv noise_cm082_mv

    set channel [open $path w]
    puts $channel "# plumsar_model parameters, $label"
    foreach name $names {
        puts $channel [format "%s = %.8g" $name [dict get $params $name]]
    }
    puts $channel [format "temp_c = %g" $temperature]
    puts $channel [format "vref_v = %g" $vref]
    close $channel
}
