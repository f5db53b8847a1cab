read_sdc $::env(SAR_LOGIC_SDC)
set_propagated_clock [all_clocks]
