# Writes the bitswitch netlist of one weight, every size a number
# usage: tclsh weight_netlist.tcl WEIGHT IN.spice OUT.spice

lassign $argv weight input output
if {![string is integer -strict $weight] || $weight < 1 || $output eq ""} {
    puts stderr "usage: weight_netlist.tcl WEIGHT IN.spice OUT.spice"
    exit 1
}

set handle [open $input]
set text [read $handle]
close $handle

# join continuation lines
regsub -all {\n\+} $text { } text

# A SPICE expression in Tcl: weight as a real number, so that 48*weight/512 does not truncate
proc evaluate {expression values} {
    set expression [string trim $expression {'"}]
    dict for {name value} $values {
        regsub -all "\\m$name\\M" $expression "($value)" expression
    }
    set result [expr "double($expression)"]
    return [format %.6g $result]
}

set lines {}
set found 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt bitswitch (.*)$} $line -> ports]} {
        lappend lines ".subckt bitswitch_$weight $ports"
        incr found
        continue
    }
    if {[regexp -nocase {^\.param weight} $line]} {
        continue
    }
    if {[string match -nocase x* $line] && [string match *=* $line]} {
        set first [string first = $line]
        set head [lrange [regexp -all -inline {\S+} [string range $line 0 $first]] 0 end-1]
        set params {}
        foreach {- key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $line] {
            dict set params $key $value
        }
        # sizes first, then the junctions that follow from them
        set values [dict create weight $weight.0]
        foreach key {L W nf} {
            dict set values $key [evaluate [dict get $params $key] $values]
            dict set params $key [dict get $values $key]
        }
        dict for {key value} $params {
            if {$key ni {L W nf mult m}} {
                dict set params $key [evaluate $value $values]
            }
        }
        set out [join $head]
        dict for {key value} $params {
            append out " $key=$value"
        }
        lappend lines $out
        continue
    }
    lappend lines $line
}
if {$found != 1} {
    puts stderr "weight_netlist: no .subckt bitswitch in $input"
    exit 1
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
