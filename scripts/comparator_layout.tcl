# Draws the plumsar comparator in Magic from the kit's device generators.
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/comparator_layout.tcl
# with the environment variable LAYOUT_OUT naming the output folder.
#
# Every device is a row of single-finger units from the generator, and each
# row sits in its own guard ring. The input stage has a channel of its own
# above it. Above that channel the NMOS and the PMOS of the second stage,
# latch and clock stand side by side under a second channel. Every terminal
# reaches one metal3 track of its net in metal2, and the few nets of both
# channels join on metal4 columns.

set out $env(LAYOUT_OUT)
file mkdir $out
cd $out

# rules and pitches, in um
set pin_pitch 0.52
set diff_space 0.30
set track_pitch 0.8
set track_width 0.4
set riser_width 0.26
set ring_margin 0.6
set column_pitch 0.9

# Magic has its own snap command, so the grid helper needs another name
proc grid_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Device rows
# Each unit: name model w l source gate drain. Units of one device carry its
# name with a suffix, and the extraction merges them again.

# input pair in ABBA groups, half on each side of the cascodes and tail, with
# a dummy at each end
proc pair_groups {first count} {
    set units {}
    set index $first
    for {set group 0} {$group < $count} {incr group} {
        foreach side {a b b a} {
            incr index
            if {$side eq "a"} {
                lappend units [list M2_$index nfet_01v8_lvt 5 0.75 tail inp xp]
            } else {
                lappend units [list M3_$index nfet_01v8_lvt 5 0.75 tail inn xn]
            }
        }
    }
    return $units
}
set input_row [list [list MD_1 nfet_01v8_lvt 5 0.75 vsub vsub vsub]]
set input_row [concat $input_row [pair_groups 0 3]]
lappend input_row [list M38_1 nfet_01v8 5 0.15 xp vdda dp]
lappend input_row [list M39_1 nfet_01v8 5 0.15 xn vdda dn]
lappend input_row [list M1 nfet_01v8 1 0.5 vssa clki tail]
lappend input_row [list M39_2 nfet_01v8 5 0.15 xn vdda dn]
lappend input_row [list M38_2 nfet_01v8 5 0.15 xp vdda dp]
set input_row [concat $input_row [pair_groups 12 3]]
lappend input_row [list MD_2 nfet_01v8_lvt 5 0.75 vsub vsub vsub]

# clocks and latch on the left, the second stage on the right above the cascodes
set nmos_row {
    {M14 nfet_01v8 1 0.15 vssa clkc clkb}
    {M16 nfet_01v8 2 0.15 vssa clkb clki}
    {M26 nfet_01v8 1 0.15 vssa qb comp}
    {M28 nfet_01v8 1 0.15 vssa q compb}
    {M20 nfet_01v8 1 0.15 vssa qb qm}
    {M19 nfet_01v8 1 0.15 qm lpb q}
    {M23 nfet_01v8 1 0.15 qbm lnb qb}
    {M24 nfet_01v8 1 0.15 vssa q qbm}
    {M42 nfet_01v8 1 1 vssa lpb vssa}
    {M30 nfet_01v8 0.5 0.15 vssa lp lpb}
    {M32 nfet_01v8 0.5 0.15 vssa ln lnb}
    {M43 nfet_01v8 1 1 vssa lnb vssa}
    {M10 nfet_01v8 4 0.3 vssa dp lp}
    {M6 nfet_01v8 2 0.3 vssa ln lp}
    {M7 nfet_01v8 2 0.3 vssa lp ln}
    {M11 nfet_01v8 4 0.3 vssa dn ln}
}

set pmos_row {
    {M8 pfet_01v8 4 0.3 tail2 ln lp}
    {M12 pfet_01v8 4 0.15 vdda clkb tail2}
    {M9 pfet_01v8 4 0.3 tail2 lp ln}
    {M4 pfet_01v8 1 0.15 vdda clki dp}
    {M5 pfet_01v8 1 0.15 vdda clki dn}
    {M29 pfet_01v8 1 0.15 vdda lp lpb}
    {M31 pfet_01v8 1 0.15 vdda ln lnb}
    {M17 pfet_01v8 1 0.15 vdda lpb q}
    {M18 pfet_01v8 1 0.15 vdda qb q}
    {M40 pfet_01v8 1 1 vdda qm vdda}
    {M41 pfet_01v8 1 1 vdda qbm vdda}
    {M21 pfet_01v8 1 0.15 vdda lnb qb}
    {M22 pfet_01v8 1 0.15 vdda q qb}
    {M25 pfet_01v8 2 0.15 vdda qb comp}
    {M27 pfet_01v8 2 0.15 vdda q compb}
    {M15 pfet_01v8 4 0.15 vdda clkb clki}
    {M13 pfet_01v8 2 0.15 vdda clkc clkb}
}

# Unit geometry, from the generator's single-finger layout with no ring:
# diffusion starts at (offset, offset + 0.13), the source and drain columns
# are 0.23 wide, and the gate contact sits above the diffusion.
proc unit_geometry {model w l} {
    if {[string match pfet* $model]} {
        set offset 0.18
        set pad_gap 0.205
        set width [expr {0.94 + $l}]
        set height [expr {$w + 0.81}]
    } else {
        set offset 0.0
        set pad_gap 0.16
        set width [expr {0.58 + $l}]
        set height [expr {$w + 0.57}]
    }
    set x0 $offset
    set y0 [expr {$offset + 0.13}]
    set drain_x [expr {$x0 + 0.435 + $l}]
    set gate_center [expr {$x0 + 0.29 + $l / 2.0}]
    # A short gate leaves no room for a riser between the columns, so its
    # contact is carried right in metal1 to a riser beyond the drain.
    if {$l >= 0.75} {
        set gate_x $gate_center
    } else {
        set gate_x [expr {$drain_x + 0.52}]
    }
    return [dict create width $width height $height source_x [expr {$x0 + 0.145}] \
        drain_x $drain_x gate_x $gate_x gate_center $gate_center \
        pad_y [expr {$y0 + $w + $pad_gap + 0.115}] column_via_y [expr {$y0 + $w - 0.2}]]
}

# True when a riser at x would come too close to one of another net
proc clashes {x net taken} {
    global pin_pitch
    foreach other $taken {
        lassign $other other_net other_x
        if {$other_net ne $net && abs($other_x - $x) < $pin_pitch - 0.001} {
            return 1
        }
    }
    return 0
}

# Places a row of units from x_start with its lower edge at y. A flipped row
# is drawn upside down so that its terminals face the channel below it, and
# keeps its risers clear of those in taken. Returns the pins, the right end
# and the edge that faces the channel.
proc place_row {row x_start y flipped taken} {
    global diff_space pin_pitch
    set x $x_start
    set last_pin -1e9
    set pins {}
    set edge [expr {$flipped ? 1e9 : -1e9}]
    set far [expr {$flipped ? -1e9 : 1e9}]
    foreach unit $row {
        lassign $unit name model w l source gate drain
        set geometry [unit_geometry $model $w $l]
        dict with geometry {}
        set shift [expr {$last_pin + $pin_pitch - $source_x}]
        if {$shift > $x} {
            set x $shift
        }
        set x [grid_snap $x]
        while {[clashes [expr {$x + $source_x}] $source $taken] ||
               [clashes [expr {$x + $gate_x}] $gate $taken] ||
               [clashes [expr {$x + $drain_x}] $drain $taken]} {
            set x [grid_snap [expr {$x + 0.05}]]
        }

        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
        load comparator
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        identify $name
        if {$flipped} {
            upsidedown
            select cell $name
            move to ${x}um ${y}um
            set pad [expr {$y + $height - $pad_y}]
            set column [expr {$y + $height - $column_via_y}]
            set edge [expr {min($edge, $pad - 0.2)}]
            set far [expr {max($far, $y + $height)}]
        } else {
            set pad [expr {$y + $pad_y}]
            set column [expr {$y + $column_via_y}]
            set edge [expr {max($edge, $pad + 0.2)}]
            set far [expr {min($far, $y)}]
        }
        select clear

        set gx [expr {$x + $gate_x}]
        if {abs($gate_x - $gate_center) > 0.001} {
            rect metal1 [expr {$x + $gate_center}] [expr {$pad - 0.115}] [expr {$gx + 0.13}] [expr {$pad + 0.115}]
        }
        via1_at $gx $pad
        via1_at [expr {$x + $source_x}] $column
        via1_at [expr {$x + $drain_x}] $column
        lappend pins [list $source [expr {$x + $source_x}] $column]
        lappend pins [list $gate $gx $pad]
        lappend pins [list $drain [expr {$x + $drain_x}] $column]

        set last_pin [expr {$x + max($gate_x, $drain_x)}]
        set x [expr {$x + $width + $diff_space}]
    }
    set right [expr {max($x, $last_pin + $pin_pitch)}]
    return [list $pins $right $edge $far]
}

# Guard ring on the box's outline, tapped on the side that faces the channel
proc draw_ring {kind x1 y1 x2 y2 net x_tap y_tap} {
    box values [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    set x [grid_snap $x_tap]
    set y [grid_snap $y_tap]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1_at $x $y
    return [list $net $x $y]
}

# One metal3 track a net above y_low, the nets of first lowest in that order
# and the rest by their number of pins, so that the busiest risers are short;
# metal2 risers from the pins
proc route_channel {pins y_low first} {
    global track_pitch track_width riser_width
    set count {}
    foreach pin $pins {
        dict incr count [lindex $pin 0]
    }
    set order {}
    foreach net $first {
        if {[dict exists $count $net]} {
            lappend order $net
        }
    }
    set rest {}
    dict for {net number} $count {
        if {[lsearch -exact $order $net] < 0} {
            lappend rest [list $net $number]
        }
    }
    foreach item [lsort -integer -decreasing -index 1 [lsort -index 0 $rest]] {
        lappend order [lindex $item 0]
    }
    set tracks {}
    set y [expr {$y_low + $track_pitch / 2.0}]
    foreach net $order {
        dict set tracks $net [grid_snap $y]
        set y [expr {$y + $track_pitch}]
    }
    set extent {}
    foreach pin $pins {
        lassign $pin net x y_pin
        set y_track [dict get $tracks $net]
        rect metal2 [expr {$x - $riser_width / 2.0}] [expr {min($y_pin, $y_track) - 0.2}] \
            [expr {$x + $riser_width / 2.0}] [expr {max($y_pin, $y_track) + 0.2}]
        via2_at $x $y_track
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    return [list $tracks $extent [expr {$y - $track_pitch / 2.0}]]
}

# Width of a row as place_row would draw it
proc row_width {row} {
    global diff_space pin_pitch
    set x 0.0
    set last_pin -1e9
    foreach unit $row {
        lassign $unit name model w l
        set geometry [unit_geometry $model $w $l]
        set shift [expr {$last_pin + $pin_pitch - [dict get $geometry source_x]}]
        if {$shift > $x} {
            set x $shift
        }
        set x [grid_snap $x]
        set last_pin [expr {$x + max([dict get $geometry gate_x], [dict get $geometry drain_x])}]
        set x [expr {$x + [dict get $geometry width] + $diff_space}]
    }
    return [expr {max($x, $last_pin + $pin_pitch)}]
}

load comparator -force
box values 0 0 0 0

# row 1 and its channel
set ring1_bottom 0.0
lassign [place_row $input_row 0.0 [expr {$ring1_bottom + $ring_margin + 0.3}] 0 {}] pins1 right1 edge1
set ring1_top [expr {$edge1 + $ring_margin}]
lappend pins1 [draw_ring p -$ring_margin $ring1_bottom [expr {$right1 + $ring_margin}] $ring1_top vsub $right1 $ring1_top]
lassign [route_channel $pins1 [expr {$ring1_top + 0.5}] {}] tracks1 extent1 channel1_top

# rows 2 and 3 meet above the cascodes
set middle 0.0
foreach pin $pins1 {
    if {[lindex $pin 0] eq "clki"} {
        set middle [lindex $pin 1]
    }
}
set ring2_bottom [expr {$channel1_top + 0.5}]
set row_y [expr {$ring2_bottom + $ring_margin + 0.3}]
set x2 [grid_snap [expr {$middle - 1.2 - [row_width $nmos_row]}]]
set x3 [grid_snap [expr {$middle + 1.2}]]
lassign [place_row $nmos_row $x2 $row_y 0 {}] pins2 right2 edge2
lassign [place_row $pmos_row $x3 $row_y 0 {}] pins3 right3 edge3
set ring2_top [expr {max($edge2, $edge3) + $ring_margin}]
lappend pins2 [draw_ring p [expr {$x2 - $ring_margin}] $ring2_bottom [expr {$right2 + $ring_margin}] $ring2_top vsub $right2 $ring2_top]
lappend pins3 [draw_ring n [expr {$x3 - $ring_margin}] $ring2_bottom [expr {$right3 + $ring_margin}] $ring2_top vdda $right3 $ring2_top]
lassign [route_channel [concat $pins2 $pins3] [expr {$ring2_top + 0.6}] {dp dn lp ln tail2 lpb lnb q qb}] tracks2 extent2 channel2_top

# metal4 columns for the nets of both channels, each near its pins
set columns {}
set used {}
dict for {net y1} $tracks1 {
    if {![dict exists $tracks2 $net]} {
        continue
    }
    lassign [dict get $extent1 $net] low1 high1
    lassign [dict get $extent2 $net] low2 high2
    set want [expr {max($low1, $low2)}]
    if {$want > min($high1, $high2)} {
        set want [expr {($high1 + $low2) / 2.0}]
    }
    set cx [grid_snap $want]
    while {1} {
        set free 1
        foreach other $used {
            if {abs($other - $cx) < $column_pitch} {
                set free 0
            }
        }
        if {$free} {
            break
        }
        set cx [grid_snap [expr {$cx + 0.1}]]
    }
    lappend used $cx
    dict set columns $net [list $cx $y1 [dict get $tracks2 $net]]
    dict set extent1 $net [list [expr {min($low1, $cx)}] [expr {max($high1, $cx)}]]
    dict set extent2 $net [list [expr {min($low2, $cx)}] [expr {max($high2, $cx)}]]
    via3_at $cx $y1
    via3_at $cx [dict get $tracks2 $net]
    rect metal4 [expr {$cx - 0.25}] [expr {$y1 - 0.25}] [expr {$cx + 0.25}] [expr {[dict get $tracks2 $net] + 0.25}]
}

foreach tracks [list $tracks1 $tracks2] extent [list $extent1 $extent2] {
    dict for {net y} $tracks {
        lassign [dict get $extent $net] low high
        # metal3 minimum area
        set high [expr {max($high, $low + 0.4)}]
        rect metal3 [expr {$low - 0.25}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.25}] [expr {$y + $track_width / 2.0}]
    }
}

# labels: ports on their metal, internal nets on their tracks
set ports {inp inn clkc comp vdda vssa vsub}
set internal {clkb clki xp xn dp dn tail tail2 lp ln lpb lnb q qb qm qbm compb}
set order 0
foreach net [concat $ports $internal] {
    foreach tracks [list $tracks1 $tracks2] extent [list $extent1 $extent2] {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            set x [lindex [dict get $extent $net] 0]
            box values [grid_snap [expr {$x - 0.15}]]um [grid_snap [expr {$y - 0.15}]]um [grid_snap [expr {$x + 0.15}]]um [grid_snap [expr {$y + 0.15}]]um
            label $net center metal3
            break
        }
    }
    if {[lsearch -exact $ports $net] >= 0} {
        incr order
        port make $order
        if {$net eq "vdda"} {
            port use power
        } elseif {$net in {vssa vsub}} {
            port use ground
        } else {
            port use signal
        }
    }
}

select top cell
puts "comparator bbox [box values]"
save comparator
gds write comparator.gds
quit -noprompt
