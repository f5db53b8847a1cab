# cdac array in Magic, written to cdac.mag, .gds and .ext in the folder LAYOUT_OUT

set pitch 2.48
set unit 1.0
set enclosure 0.14
set outer 0.75
set mirror [expr {32 * $pitch + 2.75}]

# bit of each column from left to right, M for the mixed column
set columns {9 9 9 9 9 9 9 9 8 8 8 8 7 7 6 M 5 6 7 7 8 8 8 8 9 9 9 9 9 9 9 9}
set mixed [lsearch $columns M]

# runs of the mixed column from the bottom, as bit and unit count (10 is the terminating unit)
set runs {{0 1} {2 4} {4 16} {3 8} {1 2} {10 1}}
set bottom_exits 3

set port_bottom [expr {-$pitch - 7.0}]
set port_top [expr {32 * $pitch + $unit + 4.5}]
set bus_bits {9 8 7 6}

source [file join [file dirname [file normalize [info script]]] .. .. scripts layout_primitives.tcl]

drc off
snap internal
load cdac

# one MIM unit with its lower left corner at x y
proc cap {x y} {
    rect mimcap $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# metal2 exit line at centre x from y1 to y2, with a via2 at y1
proc exit_line {x y1 y2} {
    set half 0.14
    if {$y2 < $y1} {
        rect metal2 [expr {$x - $half}] $y2 [expr {$x + $half}] [expr {$y1 + $half + 0.05}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$y1 - $half - 0.05}] [expr {$x + $half}] $y2
    }
    rect via2 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y1 + $half}]
}

proc draw_half {side} {
    global pitch enclosure outer columns mixed runs bottom_exits port_bottom port_top bus_bits
    set P $pitch
    set e $enclosure
    set low [expr {-$P}]
    set high [expr {32 * $P}]

    # array units
    for {set i 0} {$i < 32} {incr i} {
        for {set j 0} {$j < 32} {incr j} {
            cap [expr {$i * $P}] [expr {$j * $P}]
        }
    }

    # whole-column strips, leaving downwards from the gap above row 0
    set buses {}
    for {set i 0} {$i < 32} {incr i} {
        set bit [lindex $columns $i]
        if {$bit eq "M"} continue
        set x [expr {$i * $P}]
        rect metal3 [expr {$x - $e}] [expr {-$e}] [expr {$x + 1 + $e}] [expr {31 * $P + 1 + $e}]
        set index [lsearch $bus_bits $bit]
        if {$index < 0} {
            exit_line [expr {$x + 0.5}] [expr {$P - 0.74}] $port_bottom
            port_label b${side}$bit metal2 [expr {$x + 0.36}] $port_bottom [expr {$x + 0.64}] [expr {$port_bottom + 0.3}]
        } else {
            set y [expr {$low - 2.6 - $index * 1.0}]
            exit_line [expr {$x + 0.5}] [expr {$P - 0.74}] [expr {$y - 0.19}]
            rect via2 [expr {$x + 0.36}] [expr {$y - 0.14}] [expr {$x + 0.64}] [expr {$y + 0.14}]
            dict lappend buses $bit [expr {$x + 0.5}]
        }
    }

    # buses of the groups with more than one column
    dict for {bit centres} $buses {
        set y [expr {$low - 2.6 - [lsearch $bus_bits $bit] * 1.0}]
        set x1 [expr {[tcl::mathfunc::min {*}$centres] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$centres] + 0.3}]
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        port_label b${side}$bit metal3 $x1 [expr {$y - 0.25}] [expr {$x1 + 0.5}] [expr {$y + 0.25}]
    }

    # mixed column with one strip a run, where the end runs borrow the ring unit beyond them
    set x [expr {$mixed * $P}]
    set centre [expr {$x + 0.5}]
    set row 0
    set count [llength $runs]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $runs $k] bit size
        set first $row
        set last [expr {$row + $size - 1}]
        set y1 [expr {$first * $P - $e}]
        set y2 [expr {$last * $P + 1 + $e}]
        if {$k == 0} {
            set y1 [expr {$low - $outer}]
        }
        if {$k == $count - 1} {
            set y2 [expr {$high + 1 + $outer}]
        }
        rect metal3 [expr {$x - $e}] $y1 [expr {$x + 1 + $e}] $y2
        if {$k < $bottom_exits} {
            set offset [expr {0.45 - 0.45 * $k}]
            set gap [expr {$first * $P - 0.74}]
            if {$size > 1} {
                set gap [expr {($first + 1) * $P - 0.74}]
            }
            exit_line [expr {$centre + $offset}] $gap $port_bottom
            port_label b${side}$bit metal2 [expr {$centre + $offset - 0.14}] $port_bottom \
                [expr {$centre + $offset + 0.14}] [expr {$port_bottom + 0.3}]
        } else {
            set offset [expr {0.45 - 0.45 * ($count - 1 - $k)}]
            set gap [expr {$last * $P + 1.74}]
            if {$size > 1} {
                set gap [expr {($last - 1) * $P + 1.74}]
            }
            exit_line [expr {$centre + $offset}] $gap $port_top
            port_label b${side}$bit metal2 [expr {$centre + $offset - 0.14}] [expr {$port_top - 0.3}] \
                [expr {$centre + $offset + 0.14}] $port_top
        }
        set row [expr {$last + 1}]
    }

    # top plates in metal4, a row on each row of units and a column in every gap
    # A column in one gap alone would couple only into its two neighbouring strips and
    # make those bits heavy by about 0.08 fF a unit, so every column of units gets the
    # same pair.
    for {set j 0} {$j < 32} {incr j} {
        rect metal4 -0.94 [expr {$j * $P + 0.1}] [expr {31 * $P + 1.94}] [expr {$j * $P + 0.9}]
    }
    for {set i 0} {$i <= 32} {incr i} {
        set x [expr {$i * $P - 0.74}]
        rect metal4 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] [expr {31 * $P + 0.9}]
    }

    # The top plate leaves between two ring dummies, away from the mixed column,
    # because a run past the borrowed ring unit would load the terminating unit.
    set spine [expr {($mixed + 2) * $P - 0.74}]
    rect metal4 [expr {$spine - 0.2}] 0.1 [expr {$spine + 0.2}] $port_top
    port_label top$side metal4 [expr {$spine - 0.2}] [expr {$port_top - 0.6}] [expr {$spine + 0.2}] $port_top

    # ring of dummies, each shorted by a via3 just outside its cap
    for {set i -1} {$i <= 32} {incr i} {
        foreach j {-1 32} {
            ring_unit $i $j
        }
    }
    for {set j 0} {$j < 32} {incr j} {
        foreach i {-1 32} {
            ring_unit $i $j
        }
    }

    # ring metal3, broken where the mixed column borrows a ring unit
    set left [expr {$low - $outer}]
    set right [expr {$high + 1 + $outer}]
    foreach {y1 y2} [list $left [expr {$low + 1 + $e}] [expr {$high - $e}] $right] {
        rect metal3 $left $y1 [expr {($mixed - 1) * $P + 1 + $e}] $y2
        rect metal3 [expr {($mixed + 1) * $P - $e}] $y1 $right $y2
    }
    rect metal3 $left $left [expr {$low + 1 + $e}] $right
    rect metal3 [expr {$high - $e}] $left $right $right

    # substrate tap under the ring's outer edge, joined to the ring at its corners
    global mirror
    set a [expr {$low - 0.9}]
    set b [expr {$high + 1 + 0.9}]
    tap_band $a $a $mirror [expr {$a + 0.8}]
    tap_band $a [expr {$b - 0.8}] $b $b
    tap_band $a $a [expr {$a + 0.8}] $b
    tap_band [expr {$b - 0.8}] $a $b $b
    foreach cx [list [expr {$low - 0.29}] [expr {$high + 1.29}]] {
        foreach cy [list [expr {$low - 0.29}] [expr {$high + 1.29}]] {
            rect metal2 [expr {$cx - 0.19}] [expr {$cy - 0.19}] [expr {$cx + 0.19}] [expr {$cy + 0.19}]
            rect via1 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
            rect via2 [expr {$cx - 0.14}] [expr {$cy - 0.14}] [expr {$cx + 0.14}] [expr {$cy + 0.14}]
        }
    }
}

# one dummy of the ring at column i, row j, shorted through a via3 on its outer side
proc ring_unit {i j} {
    global pitch
    set x [expr {$i * $pitch}]
    set y [expr {$j * $pitch}]
    cap $x $y
    if {$j == -1} {
        rect metal4 [expr {$x + 0.15}] [expr {$y - 0.57}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via3 [expr {$x + 0.34}] [expr {$y - 0.52}] [expr {$x + 0.66}] [expr {$y - 0.2}]
    } elseif {$j == 32} {
        rect metal4 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 0.85}] [expr {$y + 1.57}]
        rect via3 [expr {$x + 0.34}] [expr {$y + 1.2}] [expr {$x + 0.66}] [expr {$y + 1.52}]
    } elseif {$i == -1} {
        rect metal4 [expr {$x - 0.57}] [expr {$y + 0.15}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        rect via3 [expr {$x - 0.52}] [expr {$y + 0.34}] [expr {$x - 0.2}] [expr {$y + 0.66}]
    } else {
        rect metal4 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 1.57}] [expr {$y + 0.85}]
        rect via3 [expr {$x + 1.2}] [expr {$y + 0.34}] [expr {$x + 1.52}] [expr {$y + 0.66}]
    }
}

# p-tap band: diffusion, local interconnect and metal1 along one side of the ring
proc tap_band {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2}]
        set a [expr {$x1 + 0.9}]
        set b [expr {$x2 - 0.9}]
        rect psc $a [expr {$c - 0.285}] $b [expr {$c - 0.115}]
        rect mcon $a [expr {$c + 0.115}] $b [expr {$c + 0.285}]
    } else {
        set c [expr {($x1 + $x2) / 2}]
        set a [expr {$y1 + 0.9}]
        set b [expr {$y2 - 0.9}]
        rect psc [expr {$c - 0.285}] $a [expr {$c - 0.115}] $b
        rect mcon [expr {$c + 0.115}] $a [expr {$c + 0.285}] $b
    }
}

# the n half is the mirror image of the p half
foreach {side axis} [list p "" n $mirror] {
    set layout_mirror $axis
    draw_half $side
}
set layout_mirror ""
port_label vsub metal1 -3.3 -3.3 -2.9 -2.9

write_layout cdac
extract all
quit -noprompt
