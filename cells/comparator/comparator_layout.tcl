# Draws the plumsar comparator in Magic from the kit's device generators, into
# the folder named by LAYOUT_OUT (see the layout target of the Makefile).

source [file join [file dirname [file normalize [info script]]] .. .. scripts layout_primitives.tcl]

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

# Device rows
# Each unit: name model w l source gate drain. Units of one device carry its
# name with a suffix, and the extraction merges them again.

# Input stage: the left half from the outer dummy to the cascodes; the right
# half is its mirror image and the tail device stands on the axis. The pair
# runs in ABBA groups, so both halves of it share one centroid.
set input_half [list [list MD_1 nfet_01v8_lvt 5 0.75 vsub vsub vsub]]
set index 0
for {set group 0} {$group < 3} {incr group} {
    foreach side {a b b a} {
        incr index
        if {$side eq "a"} {
            lappend input_half [list M2_$index nfet_01v8_lvt 5 0.75 tail inp xp]
        } else {
            lappend input_half [list M3_$index nfet_01v8_lvt 5 0.75 tail inn xn]
        }
    }
}
lappend input_half [list M38_1 nfet_01v8 5 0.15 xp vdda dp]
lappend input_half [list M39_1 nfet_01v8 5 0.15 xn vdda dn]
set tail_unit {M1 nfet_01v8 1 0.5 vssa clki tail}

# Second stage and latch: the p side, outer units first. The n side is its
# mirror image with the nets renamed, and the clock devices at the outer
# ends pair up by size. The stack node qm joins its three terminals in
# metal1 next to its gate capacitor.
set nmos_half {
    {M14 nfet_01v8 1 0.15 vssa clkc clkb}
    {M28 nfet_01v8 1 0.15 vssa q compb}
    {M20 nfet_01v8 2 0.15 vssa qb =qm}
    {M40 nfet_01v8 1 1 =qm vdda =qm}
    {M19 nfet_01v8 2 0.15 =qm lpb q}
    {M42 nfet_01v8 1 1 vssa lpb vssa}
    {M30 nfet_01v8 1 0.15 vssa lp lpb}
    {M6 nfet_01v8 2 0.3 vssa ln lp}
    {M10 nfet_01v8 4 0.3 vssa dp lp}
}
set pmos_half {
    {M13 pfet_01v8 2 0.15 vdda clkc clkb}
    {M27 pfet_01v8 2 0.15 vdda q compb}
    {M17 pfet_01v8 2 0.15 vdda lpb q}
    {M18 pfet_01v8 1 0.15 vdda qb q}
    {M29 pfet_01v8 1 0.15 vdda lp lpb}
    {M4 pfet_01v8 1 0.15 vdda clki dp}
    {M8 pfet_01v8 4 0.3 tail2 ln lp}
}
set tail2_unit {M12 pfet_01v8 4 0.15 vdda clkb tail2}

# mirror partners: renamed nets, and the clock devices of the other size
set rename {dp dn lp ln lpb lnb q qb qb q qm qbm =qm =qbm compb comp ln lp}
set partner {
    M14 {M16 nfet_01v8 2 0.15 vssa clkb clki}
    M13 {M15 pfet_01v8 4 0.15 vdda clkb clki}
}
set partner_name {M28 M26 M20 M24 M40 M41 M19 M23 M42 M43 M30 M32 M6 M7 M10 M11
    M27 M25 M17 M21 M18 M22 M29 M31 M4 M5 M8 M9}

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

# Positions of a row of units drawn left to right from x_start, keeping the
# diffusions and the risers apart; returns the positions and the right end
proc plan_row {row x_start} {
    global diff_space pin_pitch
    set x $x_start
    set last_pin -1e9
    set positions {}
    foreach unit $row {
        lassign $unit name model w l
        set geometry [unit_geometry $model $w $l]
        set shift [expr {$last_pin + $pin_pitch - [dict get $geometry source_x]}]
        if {$shift > $x} {
            set x $shift
        }
        set x [grid_snap $x]
        lappend positions $x
        set last_pin [expr {$x + max([dict get $geometry gate_x], [dict get $geometry drain_x])}]
        set x [expr {$x + [dict get $geometry width] + $diff_space}]
    }
    return [list $positions [expr {max($x, $last_pin + $pin_pitch)}] $last_pin]
}

# Draws one unit with its lower edge at y. With an axis it is drawn as the
# mirror image about that vertical line of the unit planned at x. Terminals
# on a net whose name starts with "=" join their neighbours in metal1 at the
# foot of the columns and get no riser. Returns the pins and the top edge.
proc draw_unit {unit x y {axis ""}} {
    lassign $unit name model w l source gate drain
    set geometry [unit_geometry $model $w $l]
    dict with geometry {}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    load comparator
    if {$axis eq ""} {
        set left $x
        set at [list $x]
    } else {
        set left [grid_snap [expr {2.0 * $axis - $x - $width}]]
    }
    box values ${left}um ${y}um ${left}um ${y}um
    getcell $cell
    identify $name
    if {$axis ne ""} {
        sideways
        select cell $name
        move to ${left}um ${y}um
    }
    select clear

    # x of a point of the planned unit, in the drawing
    set place [list apply {{x axis offset} {
        if {$axis eq ""} {
            return [expr {$x + $offset}]
        }
        return [expr {2.0 * $axis - $x - $offset}]
    }} $x $axis]

    set pad [expr {$y + $pad_y}]
    set column [expr {$y + $column_via_y}]
    set foot [expr {$y + 0.13 + 0.17}]
    set gx [{*}$place $gate_x]
    set gc [{*}$place $gate_center]
    if {abs($gx - $gc) > 0.001} {
        rect metal1 [expr {min($gx, $gc) - 0.13}] [expr {$pad - 0.115}] [expr {max($gx, $gc) + 0.13}] [expr {$pad + 0.115}]
    }
    via1_at $gx $pad
    set pins [list [list $gate $gx $pad]]
    foreach net [list $source $drain] offset [list $source_x $drain_x] {
        set cx [{*}$place $offset]
        if {[string index $net 0] eq "="} {
            lappend pins [list $net $cx $foot]
        } else {
            via1_at $cx $column
            lappend pins [list $net $cx $column]
        }
    }
    return [list $pins [expr {$pad + 0.2}]]
}

# The unit drawn as the mirror image of unit: its partner if it has one,
# else the same device with renamed nets and a new name
proc mirror_unit {unit rename} {
    global partner partner_name
    set name [lindex $unit 0]
    if {[dict exists $partner $name]} {
        return [dict get $partner $name]
    }
    set nets {}
    foreach net [lrange $unit 4 6] {
        if {[dict exists $rename $net]} {
            lappend nets [dict get $rename $net]
        } else {
            lappend nets $net
        }
    }
    if {[dict exists $partner_name $name]} {
        set name [dict get $partner_name $name]
    } else {
        regsub {_([0-9]+)$} $name {_m\1} name
    }
    return [concat $name [lrange $unit 1 3] $nets]
}

# x of a unit standing on a mirror axis, its terminals clear of last_pin
proc centre_x {unit last_pin} {
    global pin_pitch
    lassign $unit name model w l
    set geometry [unit_geometry $model $w $l]
    set half [expr {[dict get $geometry width] / 2.0}]
    set reach 0.0
    foreach key {source_x drain_x gate_x} {
        set reach [expr {max($reach, abs([dict get $geometry $key] - $half))}]
    }
    return [grid_snap [expr {$last_pin + $pin_pitch + $reach - $half}]]
}

# Draws a planned row, or its mirror image about axis with nets renamed
proc draw_row {row positions y {axis ""} {rename {}}} {
    set pins {}
    set top -1e9
    foreach unit $row x $positions {
        if {$axis ne ""} {
            set unit [mirror_unit $unit $rename]
        }
        lassign [draw_unit $unit $x $y $axis] unit_pins unit_top
        set pins [concat $pins $unit_pins]
        set top [expr {max($top, $unit_top)}]
    }
    return [list $pins $top]
}

# Joins the terminals of each local net in metal1 and drops them from pins
proc join_locals {pins} {
    set routed {}
    set locals {}
    foreach pin $pins {
        lassign $pin net x y
        if {[string index $net 0] eq "="} {
            if {[dict exists $locals $net]} {
                lassign [dict get $locals $net] low high
                dict set locals $net [list [expr {min($low, $x)}] [expr {max($high, $x)}] $y]
            } else {
                dict set locals $net [list $x $x $y]
            }
        } else {
            lappend routed $pin
        }
    }
    dict for {net span} $locals {
        lassign $span low high y
        rect metal1 [expr {$low - 0.115}] [expr {$y - 0.1}] [expr {$high + 0.115}] [expr {$y + 0.1}]
    }
    return $routed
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

proc offset_all {positions offset} {
    set moved {}
    foreach x $positions {
        lappend moved [grid_snap [expr {$x + $offset}]]
    }
    return $moved
}

# Every device is a row of single-finger units, each row in its own guard
# ring. Terminals rise in metal2 to one metal3 track a net in the channel
# above their row, and the nets of both channels join on metal4 columns.
load comparator -force
box values 0 0 0 0

# row 1: left half, tail device on the axis, mirrored right half
set ring1_bottom 0.0
set row_y [expr {$ring1_bottom + $ring_margin + 0.3}]
lassign [plan_row $input_half 0.0] positions1 right1 last1
set x_tail [centre_x $tail_unit $last1]
set axis [expr {$x_tail + [dict get [unit_geometry nfet_01v8 1 0.5] width] / 2.0}]
lassign [draw_row $input_half $positions1 $row_y] pins1 top1
lassign [draw_row [list $tail_unit] [list $x_tail] $row_y] tail_pins tail_top
lassign [draw_row $input_half $positions1 $row_y $axis {}] mirror_pins mirror_top
set pins1 [concat $pins1 $tail_pins $mirror_pins]
set ring1_top [expr {max($top1, $tail_top) + $ring_margin}]
# the tap sits at the left end, clear of the dummy's risers
lappend pins1 [draw_ring p -1.0 $ring1_bottom [expr {2.0 * $axis + 1.0}] $ring1_top vsub -0.45 $ring1_top]
lassign [route_channel $pins1 [expr {$ring1_top + 0.5}] {}] tracks1 extent1 channel1_top

# rows 2 and 3: NMOS half, gap, PMOS half, tail2 device on the axis, and the
# mirror images, planned from zero and then moved onto the axis of row 1
set ring_gap 1.2
lassign [plan_row $nmos_half 0.0] nmos_positions nmos_right nmos_last
set pmos_start [expr {$nmos_right + 2.0 * $ring_margin + $ring_gap}]
lassign [plan_row $pmos_half $pmos_start] pmos_positions pmos_right pmos_last
set x_tail2 [centre_x $tail2_unit $pmos_last]
set axis2 [expr {$x_tail2 + [dict get [unit_geometry pfet_01v8 4 0.15] width] / 2.0}]
set shift [expr {$axis - $axis2}]
set nmos_positions [offset_all $nmos_positions $shift]
set pmos_positions [offset_all $pmos_positions $shift]
set x_tail2 [grid_snap [expr {$x_tail2 + $shift}]]
set nmos_left [expr {[lindex $nmos_positions 0]}]
set nmos_right [expr {$nmos_right + $shift}]
set pmos_left [expr {$pmos_start + $shift}]

set ring2_bottom [expr {$channel1_top + 0.5}]
set row_y [expr {$ring2_bottom + $ring_margin + 0.3}]
lassign [draw_row $nmos_half $nmos_positions $row_y] nmos_pins nmos_top
lassign [draw_row $nmos_half $nmos_positions $row_y $axis $rename] nmos_mirror_pins nmos_mirror_top
lassign [draw_row $pmos_half $pmos_positions $row_y] pmos_pins pmos_top
lassign [draw_row [list $tail2_unit] [list $x_tail2] $row_y] tail2_pins tail2_top
lassign [draw_row $pmos_half $pmos_positions $row_y $axis $rename] pmos_mirror_pins pmos_mirror_top
set ring2_top [expr {max($nmos_top, $pmos_top, $tail2_top) + $ring_margin}]
set pins2 [join_locals [concat $nmos_pins $nmos_mirror_pins $pmos_pins $tail2_pins $pmos_mirror_pins]]

# guard rings: an NMOS ring at each end and the n-well between them
set outer [expr {$nmos_left - $ring_margin}]
lappend pins2 [draw_ring p $outer $ring2_bottom [expr {$nmos_right + $ring_margin}] $ring2_top vsub $nmos_right $ring2_top]
lappend pins2 [draw_ring p [expr {2.0 * $axis - $nmos_right - $ring_margin}] $ring2_bottom [expr {2.0 * $axis - $outer}] $ring2_top \
    vsub [expr {2.0 * $axis - $nmos_right}] $ring2_top]
set well_left [expr {$pmos_left - $ring_margin}]
lappend pins2 [draw_ring n $well_left $ring2_bottom [expr {2.0 * $axis - $well_left}] $ring2_top vdda [expr {$pmos_left - 0.2}] $ring2_top]
set pins2 [concat $pins2 [list [list vdda [expr {2.0 * $axis - $pmos_left + 0.2}] [grid_snap $ring2_top]]]]
set x [grid_snap [expr {2.0 * $axis - $pmos_left + 0.2}]]
set y [grid_snap $ring2_top]
rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
via1_at $x $y
lassign [route_channel $pins2 [expr {$ring2_top + 0.6}] {dp dn lp ln tail2 lpb lnb q qb}] tracks2 extent2 channel2_top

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
foreach net [concat $ports $internal] {
    foreach tracks [list $tracks1 $tracks2] extent [list $extent1 $extent2] {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            set x [lindex [dict get $extent $net] 0]
            if {$net ni $ports} {
                net_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            } elseif {$net eq "vdda"} {
                port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] power
            } elseif {$net in {vssa vsub}} {
                port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] ground
            } else {
                port_label $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] signal
            }
            break
        }
    }
}

select top cell
puts "comparator bbox [box values]"
write_layout comparator
quit -noprompt
