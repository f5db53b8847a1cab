# topswitch in Magic from the kit's device generators, into the folder LAYOUT_OUT

source [file join [file dirname [file normalize [info script]]] .. .. scripts layout_primitives.tcl]

drc off
snap internal
load topswitch -force

# Plan, axis at x 0: the NMOS row (trk on the gates) at the bottom, the PMOS
# row (trkb) above it, each row with the p half on the left, the cross gate
# on the axis and the n half as the mirror image. Both rows turn their gate
# pads to the channel between them, where the top-plate and vref columns
# join the rows. The trk inverter sits at the right end of both rows.
set pitch 2.4
set n_w 2
set n_l 0.15
set p_w 6
set p_l 0.35
set n_col [expr {$n_l / 2.0 + 0.145}]
set p_col [expr {$p_l / 2.0 + 0.145}]
set n_via [expr {$n_w - 0.2}]
set p_bottom 5.6
set p_via [expr {$p_bottom + 0.2}]
set vref_y 3.4
set top_y 4.2
set inverter [expr {$pitch + 2.6}]
set trk_riser [expr {$inverter - 0.6}]
set trkb_stub [expr {$pitch + 1.0}]
set ring 6.0

# cross gates on the axis
set trk_y [device_at topswitch MNX nfet_01v8_lvt $n_w $n_l 0 0 top]
set trkb_y [device_at topswitch MPX pfet_01v8_lvt $p_w $p_l 0 $p_bottom bottom]

# each half: its switch pair, the vref and top-plate columns, its share of
# the top-plate strap and a trkb stub
foreach {side axis} {p "" n 0} {
    set layout_mirror $axis
    device_at topswitch MN[string toupper $side] nfet_01v8_lvt $n_w $n_l -$pitch 0 top
    device_at topswitch MP[string toupper $side] pfet_01v8_lvt $p_w $p_l -$pitch $p_bottom bottom
    set outer [expr {-$pitch - $n_col}]
    metal2_column $outer $n_via [expr {-$pitch - $p_col}] $p_via
    metal2_column [expr {-$pitch + $n_col}] $n_via [expr {-$pitch + $p_col}] $p_via
    metal2_column -$n_col $n_via -$p_col $p_via
    rect metal2 [expr {-$pitch + $n_col}] [expr {$top_y - 0.2}] -$n_col [expr {$top_y + 0.2}]
    via1_at -$trkb_stub $trkb_y
    via2_at -$trkb_stub $top_y
    rect metal2 [expr {-$trkb_stub - 0.14}] [expr {$top_y - 0.2}] [expr {-$trkb_stub + 0.14}] [expr {$trkb_y + 0.18}]
    rect metal3 [expr {-$trkb_stub - 0.35}] [expr {$top_y - 0.2}] [expr {-$trkb_stub + 0.35}] [expr {$top_y + 0.2}]
}
set layout_mirror ""

# vref track across both halves
set vref_x [expr {$pitch + ($n_col + $p_col) / 2.0}]
via2_at -$vref_x $vref_y
via2_at $vref_x $vref_y
rect metal3 [expr {-$vref_x - 0.2}] [expr {$vref_y - 0.2}] [expr {$vref_x + 0.2}] [expr {$vref_y + 0.2}]

# gate straps, symmetric about the axis
rect metal1 [expr {-$inverter - 0.3}] [expr {$trk_y - 0.115}] [expr {$inverter + 0.3}] [expr {$trk_y + 0.115}]
rect metal1 [expr {-$trkb_stub - 0.13}] [expr {$trkb_y - 0.115}] [expr {$trkb_stub + 0.13}] [expr {$trkb_y + 0.115}]

# trk inverter: the NMOS raised so that its pad meets the trk strap, the PMOS
# pad carried left to the riser from the strap
device_at topswitch MN1 nfet_01v8 0.84 0.15 $inverter [expr {$n_w - 0.84}] top
device_at topswitch MP1 pfet_01v8 1.68 0.15 $inverter $p_bottom bottom
set inverter_col [expr {0.075 + 0.145}]
rect metal1 [expr {$trk_riser - 0.13}] [expr {$trkb_y - 0.115}] $inverter [expr {$trkb_y + 0.115}]
metal2_column $trk_riser $trk_y $trk_riser $trkb_y
metal2_column [expr {$inverter + $inverter_col}] $n_via [expr {$inverter + $inverter_col}] $p_via
via2_at [expr {$inverter + $inverter_col}] $top_y
rect metal3 [expr {$trkb_stub - 0.2}] [expr {$top_y - 0.2}] [expr {$inverter + $inverter_col + 0.2}] [expr {$top_y + 0.2}]

# rings: substrate around the NMOS row, n-well around the PMOS row, the
# inverter's source carried up to the n-well tap
set p_top [expr {$p_bottom + $p_w}]
layout_box -$ring -0.6 $ring [expr {$trk_y + 0.6}]
sky130::subconn_guard_draw
layout_box -$ring 4.8 $ring [expr {$p_top + 0.7}]
sky130::nwell_draw
ring_tap 0 -0.6
ring_tap [expr {$inverter - $inverter_col}] [expr {$p_top + 0.7}]
rect metal1 [expr {$inverter - $inverter_col - 0.115}] [expr {$p_bottom + 1.68}] [expr {$inverter - $inverter_col + 0.115}] [expr {$p_top + 0.7}]

# ports
port_label topp metal2 -1.4 [expr {$top_y - 0.15}] -1.1 [expr {$top_y + 0.15}] signal
port_label topn metal2 1.1 [expr {$top_y - 0.15}] 1.4 [expr {$top_y + 0.15}] signal
port_label vref metal3 -0.15 [expr {$vref_y - 0.15}] 0.15 [expr {$vref_y + 0.15}] signal
port_label trk metal1 [expr {-$inverter - 0.2}] [expr {$trk_y - 0.1}] [expr {-$inverter + 0.1}] [expr {$trk_y + 0.1}] signal
port_label vdda metal1 [expr {$inverter - $inverter_col - 0.15}] [expr {$p_top + 0.55}] [expr {$inverter - $inverter_col + 0.15}] [expr {$p_top + 0.85}] power
port_label vssa metal1 [expr {$inverter - $inverter_col - 0.1}] [expr {$n_w - 0.7}] [expr {$inverter - $inverter_col + 0.1}] [expr {$n_w - 0.4}] ground
port_label vsub metal1 -0.15 -0.75 0.15 -0.45 ground

select top cell
puts "topswitch bbox [box values]"
write_layout topswitch
quit -noprompt
