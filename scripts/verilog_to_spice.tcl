#!/usr/bin/env tclsh
# Flat gate-level Verilog to one SPICE subcircuit on the sky130_fd_sc_hd cells

package require Tcl 8.6
package require cmdline

namespace eval v2s {
  variable supplies {vddd vssd vsub}
  variable power_pins {VPWR vddd VPB vddd VGND vssd VNB vsub}
  variable keywords {input output inout wire reg}
  variable script_name [file tail [info script]]
}

proc v2s::fail {message} {
  return -code error -errorcode V2S $message
}

# Kit library

# Returns a dict from lower-case cell name to {name pins}, pins in the library's order.
proc v2s::read_library {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read the cell library $path"
  }
  set text [read $channel]
  close $channel

  # Continuation lines (+) are joined first
  set cells [dict create]
  set lines {}
  set logical {}
  foreach line [split $text \n] {
    if {[string index $line 0] eq "+"} {
      append logical " " [string range $line 1 end]
      continue
    }
    lappend lines $logical
    set logical $line
  }
  lappend lines $logical

  foreach line $lines {
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
      continue
    }
    set pins {}
    foreach word [regexp -all -inline {\S+} $rest] {
      if {[string first = $word] >= 0} {
        break
      }
      lappend pins $word
    }
    dict set cells [string tolower $name] [list $name $pins]
  }
  if {[dict size $cells] == 0} {
    fail "no .subckt found in $path"
  }
  return $cells
}

# Verilog tokens

# Each token is {kind text line}, kind one of id, number, punct.
proc v2s::tokenize {text} {
  set tokens {}
  set line 1
  set length [string length $text]
  set i 0
  while {$i < $length} {
    set c [string index $text $i]
    if {$c eq "\n"} {
      incr line
      incr i
      continue
    }
    if {[string is space $c]} {
      incr i
      continue
    }
    if {[string range $text $i [expr {$i + 1}]] eq "//"} {
      set end [string first \n $text $i]
      set i [expr {$end < 0 ? $length : $end}]
      continue
    }
    if {[string range $text $i [expr {$i + 1}]] eq "/*"} {
      set end [string first */ $text [expr {$i + 2}]]
      if {$end < 0} {
        fail "line $line: comment is not closed"
      }
      incr line [regexp -all \n [string range $text $i $end]]
      set i [expr {$end + 2}]
      continue
    }
    if {$c eq "\\"} {
      regexp -start $i -indices {\\\S*} $text span
      set name [string range $text [expr {$i + 1}] [lindex $span 1]]
      if {$name eq ""} {
        fail "line $line: empty escaped name"
      }
      lappend tokens [list id $name $line]
      set i [expr {[lindex $span 1] + 1}]
      continue
    }
    if {[string match {[A-Za-z_]} $c]} {
      regexp -start $i -indices {[A-Za-z0-9_$]+} $text span
      lappend tokens [list id [string range $text $i [lindex $span 1]] $line]
      set i [expr {[lindex $span 1] + 1}]
      continue
    }
    if {[string is digit $c]} {
      regexp -start $i -indices {[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)?} $text span
      lappend tokens [list number [string range $text $i [lindex $span 1]] $line]
      set i [expr {[lindex $span 1] + 1}]
      continue
    }
    if {[string first $c "()\[\],;.:=\{\}#"] >= 0} {
      lappend tokens [list punct $c $line]
      incr i
      continue
    }
    fail "line $line: cannot parse '[string range [lindex [split [string range $text $i end] \n] 0] 0 30]'"
  }
  return $tokens
}

# Verilog parser
# Accepts the flat netlists that Yosys writes: declarations, single-bit
# assigns and cell instances with named connections.

proc v2s::peek {} {
  variable tokens
  variable position
  return [lindex $tokens $position]
}

proc v2s::next_token {} {
  variable tokens
  variable position
  set token [lindex $tokens $position]
  if {$token eq ""} {
    fail "unexpected end of the netlist"
  }
  incr position
  return $token
}

proc v2s::expect {text} {
  lassign [next_token] kind found line
  if {$found ne $text} {
    fail "line $line: cannot parse, expected '$text' but found '$found'"
  }
}

proc v2s::identifier {} {
  lassign [next_token] kind text line
  if {$kind ne "id"} {
    fail "line $line: cannot parse, expected a name but found '$text'"
  }
  return $text
}

proc v2s::integer {} {
  lassign [next_token] kind text line
  if {$kind ne "number" || ![string is digit $text]} {
    fail "line $line: cannot parse, expected an index but found '$text'"
  }
  return [scan $text %d]
}

# A net reference as a bit name: "a" or "a[3]".
proc v2s::net_reference {} {
  lassign [peek] kind text line
  if {$kind eq "number" || $text eq "\{"} {
    fail "line $line: constants and concatenations are not supported ('$text'), map constants to tie cells"
  }
  set name [identifier]
  if {[lindex [peek] 1] eq "\["} {
    next_token
    set index [integer]
    if {[lindex [peek] 1] eq ":"} {
      fail "line $line: part select of $name is not supported"
    }
    expect "\]"
    return "$name\[$index\]"
  }
  return $name
}

proc v2s::range_bits {name msb lsb} {
  set bits {}
  set step [expr {$msb >= $lsb ? -1 : 1}]
  for {set i $msb} {$i != $lsb + $step} {incr i $step} {
    lappend bits "$name\[$i\]"
  }
  return $bits
}

# Returns a dict: name, ports (header order), directions, vectors, assigns, instances.
proc v2s::parse_module {} {
  set module [dict create ports {} directions {} vectors {} assigns {} instances {}]
  set name [identifier]
  dict set module name $name
  set line [lindex [peek] 2]

  if {[lindex [peek] 1] eq "("} {
    next_token
    if {[lindex [peek] 1] ne ")"} {
      while 1 {
        dict lappend module ports [identifier]
        lassign [next_token] kind text line
        if {$text eq ")"} {
          break
        }
        if {$text ne ","} {
          fail "line $line: cannot parse the port list of $name at '$text'"
        }
      }
    } else {
      next_token
    }
  }
  expect ";"

  while 1 {
    lassign [next_token] kind word line
    if {$kind ne "id"} {
      fail "line $line: cannot parse '$word'"
    }

    if {$word eq "endmodule"} {
      return $module
    }

    if {$word in $v2s::keywords} {
      set direction [expr {$word in {input output inout} ? $word : ""}]
      if {[lindex [peek] 1] in {wire reg}} {
        next_token
      }
      set range {}
      if {[lindex [peek] 1] eq "\["} {
        next_token
        set msb [integer]
        expect :
        set lsb [integer]
        expect "\]"
        set range [list $msb $lsb]
      }
      while 1 {
        set net [identifier]
        if {$direction ne ""} {
          dict set module directions $net $direction
        }
        if {$range ne ""} {
          dict set module vectors $net [range_bits $net {*}$range]
        }
        lassign [next_token] kind text line
        if {$text eq ";"} {
          break
        }
        if {$text ne ","} {
          fail "line $line: cannot parse the declaration of $net at '$text'"
        }
      }
      continue
    }

    if {$word eq "assign"} {
      set left [net_reference]
      expect =
      set right [net_reference]
      expect ";"
      dict lappend module assigns [list $left $right $line]
      continue
    }

    # Cell instance
    set cell $word
    if {[lindex [peek] 1] eq "#"} {
      fail "line $line: parameters on instance of $cell are not supported"
    }
    set instance [identifier]
    expect (
    set pins {}
    if {[lindex [peek] 1] ne ")"} {
      while 1 {
        lassign [next_token] kind text pin_line
        if {$text ne "."} {
          fail "line $pin_line: cannot parse instance $instance, only named connections are supported"
        }
        set pin [identifier]
        expect (
        set net ""
        if {[lindex [peek] 1] ne ")"} {
          set net [net_reference]
        }
        expect )
        if {[dict exists $pins $pin]} {
          fail "line $pin_line: pin $pin of $instance is connected twice"
        }
        dict set pins $pin $net
        lassign [next_token] kind text pin_line
        if {$text eq ")"} {
          break
        }
        if {$text ne ","} {
          fail "line $pin_line: cannot parse instance $instance at '$text'"
        }
      }
    } else {
      next_token
    }
    expect ";"
    dict lappend module instances [list $cell $instance $pins $line]
  }
}

proc v2s::parse_verilog {text} {
  variable tokens [tokenize $text]
  variable position 0
  set modules [dict create]
  while {[peek] ne ""} {
    lassign [next_token] kind word line
    if {$word ne "module"} {
      fail "line $line: cannot parse '$word' outside a module"
    }
    set module [parse_module]
    dict set modules [dict get $module name] $module
  }
  if {[dict size $modules] == 0} {
    fail "no module in the netlist"
  }
  return $modules
}

# Net names

# Legal SPICE name for a bit: s[3] becomes s3, other characters become _.
proc v2s::spice_name {bit} {
  regsub {\[([0-9]+)\]$} $bit {\1} name
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

# Ports in subcircuit order: bits of a bus from the highest index down, at
# the place of its first bit in the header.
proc v2s::port_bits {module} {
  set order {}
  set groups [dict create]
  foreach port [dict get $module ports] {
    if {[dict exists $module vectors $port]} {
      set bits [dict get $module vectors $port]
    } else {
      set bits [list $port]
    }
    foreach bit $bits {
      if {[regexp {^(.*)\[([0-9]+)\]$} $bit -> base index]} {
        if {![dict exists $groups $base]} {
          lappend order $base
        }
        dict lappend groups $base [list $index $bit]
      } else {
        lappend order $bit
        dict set groups $bit {}
      }
    }
  }
  set result {}
  foreach base $order {
    set members [dict get $groups $base]
    if {$members eq ""} {
      lappend result $base
      continue
    }
    foreach member [lsort -integer -decreasing -index 0 $members] {
      lappend result [lindex $member 1]
    }
  }
  return $result
}

# Conversion

proc v2s::convert {netlist_path library_path top} {
  variable supplies
  variable power_pins

  if {[catch {open $netlist_path r} channel]} {
    fail "cannot read the netlist $netlist_path"
  }
  set text [read $channel]
  close $channel

  set cells [read_library $library_path]
  set modules [parse_verilog $text]
  if {$top eq ""} {
    if {[dict size $modules] != 1} {
      fail "the netlist holds [dict size $modules] modules, name one with -top"
    }
    set top [lindex [dict keys $modules] 0]
  }
  if {![dict exists $modules $top]} {
    fail "module $top is not in the netlist"
  }
  set module [dict get $modules $top]

  # Ports
  foreach port [dict get $module ports] {
    if {![dict exists $module directions $port]} {
      fail "port $port of $top has no direction"
    }
  }
  set ports [port_bits $module]
  set used [dict create]
  set names [dict create]
  foreach name $supplies {
    dict set used [string tolower $name] 1
  }
  foreach bit $ports {
    set name [spice_name $bit]
    set key [string tolower $name]
    if {[dict exists $used $key] || $key in {0 gnd}} {
      fail "port $bit becomes $name, which is taken by another port or a supply"
    }
    dict set used $key 1
    dict set names $bit $name
  }

  # Aliases from assign, resolved onto a port where there is one
  set alias [dict create]
  foreach assign [dict get $module assigns] {
    lassign $assign left right line
    foreach side {left right} {
      set bit [set $side]
      while {[dict exists $alias $bit]} {
        set bit [dict get $alias $bit]
      }
      set $side $bit
    }
    if {$left eq $right} {
      continue
    }
    set left_port [dict exists $names $left]
    set right_port [dict exists $names $right]
    if {$left_port && $right_port} {
      fail "line $line: ports $left and $right are one net, which a subcircuit cannot express (insert a buffer)"
    }
    if {$left_port} {
      dict set alias $right $left
    } else {
      dict set alias $left $right
    }
  }

  # Instances
  set instance_names [dict create]
  set lines {}
  foreach instance [dict get $module instances] {
    lassign $instance cell name connections line
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
      if {[dict exists $modules $cell]} {
        fail "line $line: $name is an instance of module $cell, flatten the netlist first"
      }
      fail "line $line: cell $cell of instance $name is not in the kit library"
    }
    lassign [dict get $cells $key] cell pins

    foreach pin [dict keys $connections] {
      if {$pin ni $pins} {
        fail "line $line: cell $cell has no pin $pin (instance $name)"
      }
      if {[dict exists $power_pins $pin]} {
        fail "line $line: power pin $pin of $name is connected in the netlist, the converter ties power pins itself"
      }
    }

    set instance_name X[spice_name $name]
    set base $instance_name
    for {set n 1} {[dict exists $instance_names [string tolower $instance_name]]} {incr n} {
      set instance_name ${base}_$n
    }
    dict set instance_names [string tolower $instance_name] 1

    set nodes {}
    foreach pin $pins {
      if {[dict exists $power_pins $pin]} {
        lappend nodes [dict get $power_pins $pin]
        continue
      }
      set bit ""
      if {[dict exists $connections $pin]} {
        set bit [dict get $connections $pin]
      }
      if {$bit eq ""} {
        set bit "${name}_${pin}_open"
      } else {
        while {[dict exists $alias $bit]} {
          set bit [dict get $alias $bit]
        }
        if {[dict exists $module vectors $bit]} {
          fail "line $line: pin $pin of $name takes the whole bus $bit"
        }
      }
      if {![dict exists $names $bit]} {
        set name_base [spice_name $bit]
        set candidate $name_base
        for {set n 1} {[dict exists $used [string tolower $candidate]] || [string tolower $candidate] in {0 gnd}} {incr n} {
          set candidate ${name_base}_$n
        }
        dict set used [string tolower $candidate] 1
        dict set names $bit $candidate
      }
      lappend nodes [dict get $names $bit]
    }
    lappend lines "$instance_name [join $nodes] $cell"
  }

  # Every output must reach a cell, or the subcircuit has a floating pin
  set reached [dict create]
  foreach line $lines {
    foreach node [lrange $line 1 end-1] {
      dict set reached $node 1
    }
  }
  foreach bit $ports {
    regsub {\[[0-9]+\]$} $bit {} port
    if {![dict exists $module directions $port]} {
      set port $bit
    }
    if {[dict get $module directions $port] ne "input" && ![dict exists $reached [dict get $names $bit]]} {
      fail "output $bit is not connected to any cell"
    }
  }

  set header [list $top]
  foreach bit $ports {
    lappend header [dict get $names $bit]
  }
  lappend header {*}$supplies

  set output "* Generated by $v2s::script_name from [file tail $netlist_path]. Do not edit.\n"
  append output ".subckt [join $header]\n"
  append output [join $lines \n] \n
  append output ".ends $top\n"
  return $output
}

proc v2s::main {arguments} {
  set default_library ""
  if {[info exists ::env(PDK_ROOT)]} {
    set default_library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  }
  set options [list \
    [list lib.arg $default_library "kit SPICE library with the cell subcircuits"] \
    [list top.arg "" "module to convert (default: the only one)"] \
    [list o.arg "" "output SPICE file"]]
  set usage "?options? NETLIST.v"
  if {[catch {cmdline::getoptions arguments $options $usage} result]} {
    fail $result
  }
  set settings $result
  if {[llength $arguments] != 1 || [dict get $settings o] eq "" || [dict get $settings lib] eq ""} {
    fail [cmdline::usage $options $usage]
  }

  set spice [convert [lindex $arguments 0] [dict get $settings lib] [dict get $settings top]]

  # Written whole at the end, so a failed run leaves no partial file
  set path [dict get $settings o]
  file mkdir [file dirname $path]
  set channel [open $path.tmp w]
  puts -nonewline $channel $spice
  close $channel
  file rename -force $path.tmp $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {v2s::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "V2S"} {
      puts stderr "verilog_to_spice: $message"
    } else {
      puts stderr "verilog_to_spice: internal error: [dict get $options -errorinfo]"
    }
    exit 1
  }
}
