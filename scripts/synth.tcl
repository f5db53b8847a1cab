# Synthesis of sar_logic onto sky130_fd_sc_hd (yosys -c scripts/synth.tcl, from the project root)

set top     sar_logic
set rtl     rtl/sar_logic.sv
set out_dir build/logic_synth
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells kept out of the mapping
# The low-power, probe and delay cells have no place in plain control logic.
set dont_use {
  sky130_fd_sc_hd__lpflow_*
  sky130_fd_sc_hd__probe_*
  sky130_fd_sc_hd__clkdlybuf4s*
  sky130_fd_sc_hd__dlygate*
  sky130_fd_sc_hd__dlymetal*
}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

file mkdir $out_dir

# Elaboration
# The cells are read as black boxes, so check knows their pin directions.
yosys read_liberty -lib $liberty
yosys read_slang --top $top $rtl
yosys hierarchy -check -top $top

# Generic synthesis
yosys synth -top $top -flatten
yosys opt_clean -purge

# Mapping
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# Bit-level ports
# Outputs that share one driver (most of s in tracking) each get a buffer,
# because a SPICE subcircuit cannot short two of its own ports.
yosys splitnets -ports
# The new bit wires are ordered by their internal names' indices, which
# depended on the folder of the checkout, so which output drove which port
# buffer changed from one clone to another. Sorted by name, every clone
# gives the same netlist.
yosys sort
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

# Reports and netlist
yosys check -assert -noinit
yosys tee -o $out_dir/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/$top.v
