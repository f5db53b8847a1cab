# Draws the plumsar comparator in Magic from the kit's device generators.
# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/comparator_layout.tcl
# with the environment variable LAYOUT_OUT naming the output folder.
#
# Every device is a row of single-finger units from the generator. The units
# stand in three rows (input stage, other NMOS, PMOS), each inside its own
# guard ring. Every terminal rises in metal2 to one metal3 track of its net in
# the channel above its row, and nets used in more than one channel join on a
# metal4 column to the right of the rows.

set out $env(LAYOUT_OUT)
file mkdir $out
cd $out

# grid and rules, in um
set grid 0.005
set pin_pitch 0.52
set diff_space 0.30
set track_pitch 1.0
set track_width 0.5
set riser_width 0.26
set ring_margin 0.6
set column_pitch 1.0

proc grid_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    paint $layer
}

# via1 on a metal1 point, metal2 above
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
# Each unit: name model w l source gate drain. Units of one device share
# its name with a suffix; the extraction merges them again.
set input_row {}
set pattern {a b b a}
set index 0
lappend input_row [list M38_1 nfet_01v8 5 0.15 xp vdda dp]
lappend input_row [list M39_1 nfet_01v8 5 0.15 xn vdda dn]
lappend input_row [list MD_1 nfet_01v8_lvt 5 0.75 vsub vsub vsub]
for {set group 0} {$group < 6} {incr group} {
    foreach side $pattern {
        incr index
        if {$side eq "a"} {
            lappend input_row [list M2_$index nfet_01v8_lvt 5 0.75 tail inp xp]
        } else {
            lappend input_row [list M3_$index nfet_01v8_lvt 5 0.75 tail inn xn]
        }
    }
}
lappend input_row [list MD_2 nfet_01v8_lvt 5 0.75 vsub vsub vsub]
lappend input_row [list M39_2 nfet_01v8 5 0.15 xn vdda dn]
lappend input_row [list M38_2 nfet_01v8 5 0.15 xp vdda dp]
lappend input_row [list M1 nfet_01v8 1 0.5 vssa clki tail]

set nmos_row {
    {M14 nfet_01v8 1 0.15 vssa clkc clkb}
    {M16 nfet_01v8 2 0.15 vssa clkb clki}
    {M10 nfet_01v8 4 0.3 vssa dp lp}
    {M6 nfet_01v8 2 0.3 vssa ln lp}
    {M7 nfet_01v8 2 0.3 vssa lp ln}
    {M11 nfet_01v8 4 0.3 vssa dn ln}
    {M30 nfet_01v8 0.5 0.15 vssa lp lpb}
    {M42 nfet_01v8 1 1 vssa lpb vssa}
    {M43 nfet_01v8 1 1 vssa lnb vssa}
    {M32 nfet_01v8 0.5 0.15 vssa ln lnb}
    {M20 nfet_01v8 1 0.15 vssa qb qm}
    {M19 nfet_01v8 1 0.15 qm lpb q}
    {M23 nfet_01v8 1 0.15 qbm lnb qb}
    {M24 nfet_01v8 1 0.15 vssa q qbm}
    {M26 nfet_01v8 1 0.15 vssa qb comp}
    {M28 nfet_01v8 1 0.15 vssa q compb}
}

set pmos_row {
    {M13 pfet_01v8 2 0.15 vdda clkc clkb}
    {M15 pfet_01v8 4 0.15 vdda clkb clki}
    {M4 pfet_01v8 1 0.15 vdda clki dp}
    {M5 pfet_01v8 1 0.15 vdda clki dn}
    {M12 pfet_01v8 4 0.15 vdda clkb tail2}
    {M8 pfet_01v8 4 0.3 tail2 ln lp}
    {M9 pfet_01v8 4 0.3 tail2 lp ln}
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
}

# Unit geometry, from the generator's single-finger layout with no ring:
# diffusion starts at (offset, offset + 0.13), the source and drain columns
# are 0.23 wide, and the gate contact sits above the diffusion.
proc unit_geometry {model w l} {
    if {[string match pfet* $model]} {
        set offset 0.18
        set pad_gap 0.205
        set width [expr {0.94 + $l}]
    } else {
        set offset 0.0
        set pad_gap 0.16
        set width [expr {0.58 + $l}]
    }
    set x0 $offset
    set y0 [expr {$offset + 0.13}]
    set source_x [expr {$x0 + 0.145}]
    set drain_x [expr {$x0 + 0.435 + $l}]
    set pad_y [expr {$y0 + $w + $pad_gap + 0.115}]
    set gate_center [expr {$x0 + 0.29 + $l / 2.0}]
    # A short gate leaves no room for a riser between the columns, so its
    # contact is carried right in metal1 to a riser beyond the drain.
    if {$l >= 0.75} {
        set gate_x $gate_center
    } else {
        set gate_x [expr {$drain_x + 0.52}]
    }
    return [dict create width $width x0 $x0 y0 $y0 source_x $source_x drain_x $drain_x \
        gate_x $gate_x gate_center $gate_center pad_y $pad_y \
        column_via_y [expr {$y0 + $w - 0.2}]]
}

# Places a row of units with its lower edge at y; returns the pins and extent
proc place_row {row y} {
    global diff_space pin_pitch
    set x 0.0
    set last_pin -10.0
    set pins {}
    set top 0.0
    foreach unit $row {
        lassign $unit name model w l source gate drain
        set geometry [unit_geometry $model $w $l]
        dict with geometry {}
        # advance so that diffusions and risers keep their spacing
        set shift [expr {$last_pin + $pin_pitch - $source_x}]
        if {$shift > $x} {
            set x $shift
        }
        set x [grid_snap $x]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
        load comparator
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell
        identify $name
        select clear

        # gate contact carried right where needed
        set gx [expr {$x + $gate_x}]
        set py [expr {$y + $pad_y}]
        if {abs($gate_x - $gate_center) > 0.001} {
            rect metal1 [expr {$x + $gate_center}] [expr {$py - 0.115}] [expr {$gx + 0.13}] [expr {$py + 0.115}]
        }
        via1_at $gx $py
        set cy [expr {$y + $column_via_y}]
        via1_at [expr {$x + $source_x}] $cy
        via1_at [expr {$x + $drain_x}] $cy
        lappend pins [list $source [expr {$x + $source_x}] $cy]
        lappend pins [list $gate $gx $py]
        lappend pins [list $drain [expr {$x + $drain_x}] $cy]

        set last_pin [expr {$x + max($gate_x, $drain_x)}]
        set top [expr {max($top, $py + 0.2)}]
        set x [expr {$x + $width + $diff_space}]
    }
    set right [expr {max($x, $last_pin + $pin_pitch)}]
    return [list $pins $right $top]
}

# Guard ring around a row, its top side tapped at x_tap; returns the tap pin
proc draw_ring {kind x1 y1 x2 y2 net x_tap} {
    box values [grid_snap $x1]um [grid_snap $y1]um [grid_snap $x2]um [grid_snap $y2]um
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    # li to metal1 on the top side, then up
    set x [grid_snap $x_tap]
    set y [grid_snap $y2]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1_at $x $y
    return [list $net $x $y]
}

# Channel: one metal3 track a net, risers in metal2 from each pin
proc route_channel {pins y_base} {
    global track_pitch track_width riser_width
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set tracks {}
    set y [expr {$y_base + $track_pitch / 2.0}]
    foreach net [lsort $nets] {
        dict set tracks $net [grid_snap $y]
        set y [expr {$y + $track_pitch}]
    }
    set extent {}
    foreach pin $pins {
        lassign $pin net x y_pin
        set y_track [dict get $tracks $net]
        rect metal2 [expr {$x - $riser_width / 2.0}] [expr {$y_pin - 0.2}] \
            [expr {$x + $riser_width / 2.0}] [expr {$y_track + 0.2}]
        via2_at $x $y_track
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    return [list $tracks $extent [expr {$y + $track_pitch / 2.0}]]
}

load comparator -force
box values 0 0 0 0

# row 1: input pair with dummies, cascodes and tail
set ring_bottom 0.0
set row_y [expr {$ring_bottom + $ring_margin + 0.3}]
lassign [place_row $input_row $row_y] pins1 right1 top1
set ring1_top [expr {$top1 + $ring_margin}]
lappend pins1 [draw_ring p -$ring_margin $ring_bottom [expr {$right1 + $ring_margin}] $ring1_top vsub $right1]
lassign [route_channel $pins1 [expr {$ring1_top + 0.6}]] tracks1 extent1 channel1_top

# row 2: second stage, latch and clock NMOS
set ring2_bottom [expr {$channel1_top + 0.6}]
set row_y [expr {$ring2_bottom + $ring_margin + 0.3}]
lassign [place_row $nmos_row $row_y] pins2 right2 top2
set ring2_top [expr {$top2 + $ring_margin}]
lappend pins2 [draw_ring p -$ring_margin $ring2_bottom [expr {$right2 + $ring_margin}] $ring2_top vsub $right2]
lassign [route_channel $pins2 [expr {$ring2_top + 0.6}]] tracks2 extent2 channel2_top

# row 3: PMOS in one n-well
set ring3_bottom [expr {$channel2_top + 0.9}]
set row_y [expr {$ring3_bottom + $ring_margin + 0.3}]
lassign [place_row $pmos_row $row_y] pins3 right3 top3
set ring3_top [expr {$top3 + $ring_margin}]
lappend pins3 [draw_ring n -$ring_margin $ring3_bottom [expr {$right3 + $ring_margin}] $ring3_top vdda $right3]
lassign [route_channel $pins3 [expr {$ring3_top + 0.9}]] tracks3 extent3 channel3_top

# tracks, and metal4 columns for nets that span channels
set right [expr {max($right1, $right2, $right3) + 2.0}]
set columns {}
set column_x $right
foreach tracks [list $tracks1 $tracks2 $tracks3] extent [list $extent1 $extent2 $extent3] {
    dict for {net y} $tracks {
        set count 0
        foreach other [list $tracks1 $tracks2 $tracks3] {
            if {[dict exists $other $net]} {
                incr count
            }
        }
        lassign [dict get $extent $net] low high
        if {$count > 1} {
            if {![dict exists $columns $net]} {
                dict set columns $net [list $column_x $y $y]
                set column_x [expr {$column_x + $column_pitch}]
            }
            lassign [dict get $columns $net] cx low_y high_y
            dict set columns $net [list $cx [expr {min($low_y, $y)}] [expr {max($high_y, $y)}]]
            set high [expr {max($high, $cx)}]
            via3_at $cx $y
        }
        rect metal3 [expr {$low - 0.25}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.25}] [expr {$y + $track_width / 2.0}]
    }
}
dict for {net column} $columns {
    lassign $column cx low_y high_y
    rect metal4 [expr {$cx - 0.25}] [expr {$low_y - 0.25}] [expr {$cx + 0.25}] [expr {$high_y + 0.25}]
}

# labels: ports on their metal, internal nets on their tracks
set ports {inp inn clkc comp vdda vssa vsub}
set internal {clkb clki xp xn dp dn tail tail2 lp ln lpb lnb q qb qm qbm compb}
set order 0
foreach net [concat $ports $internal] {
    if {[dict exists $columns $net]} {
        lassign [dict get $columns $net] cx low_y high_y
        box values [grid_snap [expr {$cx - 0.25}]]um [grid_snap $low_y]um [grid_snap [expr {$cx + 0.25}]]um [grid_snap [expr {$low_y + 0.5}]]um
        label $net center metal4
    } else {
        foreach tracks [list $tracks1 $tracks2 $tracks3] extent [list $extent1 $extent2 $extent3] {
            if {[dict exists $tracks $net]} {
                set y [dict get $tracks $net]
                set x [lindex [dict get $extent $net] 0]
                box values [grid_snap [expr {$x - 0.25}]]um [grid_snap [expr {$y - 0.25}]]um [grid_snap [expr {$x + 0.25}]]um [grid_snap [expr {$y + 0.25}]]um
                label $net center metal3
                break
            }
        }
    }
    if {[lsearch -exact $ports $net] >= 0} {
        incr order
        port make $order
        port use [expr {$net in {vdda vssa vsub} ? ($net eq "vdda" ? "power" : "ground") : "signal"}]
    }
}

select top cell
puts "comparator bbox [box values]"
save comparator
gds write comparator.gds
quit -noprompt
