# phases in Magic from the kit's device generators, into the folder LAYOUT_OUT

source [file join [file dirname [file normalize [info script]]] .. .. scripts layout_primitives.tcl]

drc off
snap internal
load phases -force

# Plan: the delay resistor at the bottom, then the NMOS row on a vssa rail,
# the PMOS row under a vdda rail, and between the rows a channel where each
# device's gate and drain rise in metal2 and the nets join on metal3 tracks.
# Every stage stands in a column with its gate pad carried right of the
# drain, so that the gate and the drain each get a metal2 column of their own.
set col 0.22
set gate_offset 0.74
set n_top 8.0
set p_bottom 11.0
set n_via [expr {$n_top - 0.2}]
set p_via [expr {$p_bottom + 0.2}]
set low_track [expr {$n_top + 1.0}]
set high_track [expr {$n_top + 1.8}]
set vssa_y 3.75
set vdda_y [expr {$p_bottom + 3.2}]
set ring_left -1.2
set ring_right 15.2

# stages: index, x, NMOS and PMOS widths, gate and drain nets
set stages {
    1 0.0 0.42 0.84 cmp_en enb
    2 1.6 1 2 clk x
    3 3.2 1 2 enb x
    4 8.6 0.5 1 y z
    5 10.2 1 2 z clkc
    6 11.8 0.42 0.84 trkt trkb
    7 13.4 0.84 1.68 trkb trka
}
set pins {}
foreach {index x n_w p_w gate drain} $stages {
    set gate_x [expr {$x + $gate_offset}]
    set n_pad [device_at phases MN$index nfet_01v8 $n_w 0.15 $x [expr {$n_top - $n_w}] top]
    set p_pad [device_at phases MP$index pfet_01v8 $p_w 0.15 $x $p_bottom bottom]
    foreach pad [list $n_pad $p_pad] {
        rect metal1 $x [expr {$pad - 0.115}] [expr {$gate_x + 0.13}] [expr {$pad + 0.115}]
    }
    metal2_column $gate_x $n_pad $gate_x $p_pad

    # sources down to vssa and up to vdda, but for MP3's, the series node
    rect metal1 [expr {$x - $col - 0.115}] $vssa_y [expr {$x - $col + 0.115}] [expr {$n_top - $n_w}]
    if {$index != 3} {
        rect metal1 [expr {$x - $col - 0.115}] [expr {$p_bottom + $p_w}] [expr {$x - $col + 0.115}] $vdda_y
    }
    lappend pins [list $gate $gate_x] [list $drain [expr {$x + $col}]]
}

# The NOR's PMOS pair is in series: MP2's drain joins MP3's source above the
# diffusion, so at stage 2 only MN2's drain rises, to the x track.
set x2 1.6
set x3 3.2
rect metal1 [expr {$x2 + $col - 0.115}] [expr {$p_bottom + 2}] [expr {$x3 - $col + 0.115}] [expr {$p_bottom + 2.25}]
foreach index {2 3} x [list $x2 $x3] {
    set drain [expr {$x + $col}]
    via1_at $drain $n_via
    if {$index == 3} {
        via1_at $drain $p_via
        rect metal2 [expr {$drain - 0.13}] [expr {$n_via - 0.2}] [expr {$drain + 0.13}] [expr {$p_via + 0.2}]
    } else {
        rect metal2 [expr {$drain - 0.13}] [expr {$n_via - 0.2}] [expr {$drain + 0.13}] [expr {$high_track + 0.2}]
    }
}
foreach index {1 4 5 6 7} {
    set x [lindex $stages [expr {($index - 1) * 6 + 1}]]
    metal2_column [expr {$x + $col}] $n_via [expr {$x + $col}] $p_via
}

# gate capacitor of the delay, both diffusions on the vssa rail
set cap_x 6.0
set cap_pad [device_at phases MC1 nfet_01v8 4 3 $cap_x [expr {$n_top - 4}] top]
foreach side {-1 1} {
    set x [expr {$cap_x + $side * 1.645}]
    rect metal1 [expr {$x - 0.115}] $vssa_y [expr {$x + 0.115}] [expr {$n_top - 4}]
}
via1_at $cap_x $cap_pad
rect metal2 [expr {$cap_x - 0.13}] [expr {$cap_pad - 0.2}] [expr {$cap_x + 0.13}] [expr {$low_track + 0.2}]

# Delay resistor, two legs of the kit's high-resistance poly folded once and
# turned on its side; both heads at the left end. The generator leaves the
# heads of a folded resistor bare, so each gets its own contacts. A leg length
# of 16.01 um extracts as l = 28 um, the schematic's.
set res_x -0.9
set res_y 0.0
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 16.01 m 1 nx 2 snake 1 guard 1]
load phases
box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
getcell $resistor 90
identify R1
select clear
foreach head {0.74 1.57} {
    set y [expr {$res_y + $head}]
    rect mcon [expr {$res_x + 0.65}] [expr {$y - 0.095}] [expr {$res_x + 2.64}] [expr {$y + 0.095}]
    rect metal1 [expr {$res_x + 0.59}] [expr {$y - 0.125}] [expr {$res_x + 2.7}] [expr {$y + 0.125}]
}

# Heads to their nets: the upper head to x beside MN3, the lower to y beside
# MN4, each up a metal2 riser, along a metal2 level and up to its track.
set level_low 5.0
set level_high 5.6
foreach {head riser level net_x} [list 1.57 0.8 $level_high [expr {$x3 - $col}] 0.74 2.4 $level_low [expr {8.6 - $col}]] {
    set x [expr {$res_x + $riser}]
    set y [expr {$res_y + $head}]
    via1_at $x $y
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$level + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$level - 0.2}] [expr {$net_x + 0.13}] [expr {$level + 0.2}]
    set track [expr {$level == $level_high ? $high_track : $low_track}]
    rect metal2 [expr {$net_x - 0.13}] [expr {$level - 0.2}] [expr {$net_x + 0.13}] [expr {$track + 0.2}]
}
lappend pins [list x [expr {$x3 - $col}]] [list y [expr {8.6 - $col}]] [list y $cap_x] [list x [expr {$x2 + $col}]]

# metal3 tracks: enb, y and trkb low, x and z high
set level {enb low y low trkb low x high z high}
foreach net {enb y trkb x z} {
    set xs {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {
            lappend xs [lindex $pin 1]
        }
    }
    set y [expr {[dict get $level $net] eq "low" ? $low_track : $high_track}]
    set xs [lsort -real -unique $xs]
    foreach x $xs {
        via2_at $x $y
    }
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# rails and rings: vssa inside the substrate ring of the NMOS row, vdda over
# the tap of the n-well ring, the resistor's own ring joined to the substrate ring
rect metal1 $ring_left [expr {$vssa_y - 0.15}] $ring_right [expr {$vssa_y + 0.15}]
layout_box $ring_left 3.2 $ring_right [expr {$n_top + 0.7}]
sky130::subconn_guard_draw
layout_box $ring_left [expr {$p_bottom - 0.8}] $ring_right $vdda_y
sky130::nwell_draw
rect metal1 $ring_left [expr {$vdda_y - 0.15}] $ring_right [expr {$vdda_y + 0.15}]
for {set x [expr {$ring_left + 0.5}]} {$x < $ring_right - 0.3} {set x [expr {$x + 1.0}]} {
    rect mcon [expr {$x - 0.085}] [expr {$vdda_y - 0.085}] [expr {$x + 0.085}] [expr {$vdda_y + 0.085}]
}
ring_tap -0.4 3.2
ring_tap -0.4 [expr {$res_y + 2.31}]
rect metal1 -0.515 [expr {$res_y + 2.31}] -0.285 3.2

# ports
foreach {net x} [list cmp_en $gate_offset clk [expr {$x2 + $gate_offset}] trkt [expr {11.8 + $gate_offset}] \
        clkc [expr {10.2 + $col}] trka [expr {13.4 + $col}]] {
    port_label $net metal2 [expr {$x - 0.1}] [expr {$n_top + 1.3}] [expr {$x + 0.1}] [expr {$n_top + 1.5}] signal
}
port_label vdda metal1 [expr {$ring_right - 0.6}] [expr {$vdda_y - 0.1}] [expr {$ring_right - 0.4}] [expr {$vdda_y + 0.1}] power
port_label vssa metal1 [expr {$ring_right - 0.6}] [expr {$vssa_y - 0.1}] [expr {$ring_right - 0.4}] [expr {$vssa_y + 0.1}] ground
port_label vsub metal1 -0.5 2.6 -0.3 2.8 ground

select top cell
puts "phases bbox [box values]"
write_layout phases
quit -noprompt
