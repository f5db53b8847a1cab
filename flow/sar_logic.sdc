# Timing of sar_logic inside plumsar

# Clock
# The waveform takes the shortest high phase of the 45 % to 55 % duty cycle,
# so the half-cycle paths into trkt see their worst case.
set period 62.5
create_clock -name clk -period $period -waveform {0 28.125} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# At 55 % duty clk falls 34.4 ns into the cycle, clkc rises up to 4 ns later and
# the comparator decides 1 mV within 5 ns at slow_cold, so comp settles by 43.4 ns.
# The hold side takes only the 2 ns by which clkc falls after the capturing
# edge, not the half cycle the SR latch holds comp for, so the check stands
# even if the latch let the comparator's reset through.
set_input_delay -max 44.0 -clock clk [get_ports comp]
set_input_delay -min 2.0 -clock clk [get_ports comp]

# Controller inputs
# The controller drives them from its own rising edge and keeps a fifth of the
# period for that. The release of rst_n is timed like start, so its recovery
# check into trkt sees the early falling edge.
set controls [get_ports {rst_n start range}]
set_input_delay -max [expr {$period / 5}] -clock clk $controls
set_input_delay -min 0 -clock clk $controls
set_input_transition 0.5 [all_inputs]

# Selects to the switch drivers
# A trial gives 28 ns to the DAC and 31 ns to the decision, so the selects must
# reach the bitswitch drivers, and cmp_en the phases block, 59 ns before the next
# edge. The drivers come out of the DAC's 28 ns, about nine of the 3 ns time
# constants the bitswitch budget allows, where a trial needs eight. trkt leaves
# on the falling edge and has the same budget from that edge.
set selects [get_ports {s[*] up[*] un[*] cmp_en}]
set_output_delay -max 59.0 -clock clk $selects
set_output_delay -min 0 -clock clk $selects
set_output_delay -max 59.0 -clock clk -clock_fall [get_ports trkt]
set_output_delay -min 0 -clock clk -clock_fall [get_ports trkt]
set_load 0.01 [get_ports {s[*] up[*] un[*] cmp_en trkt}]

# Result to the controller
set results [get_ports {data[*] done}]
set_output_delay -max [expr {$period / 5}] -clock clk $results
set_output_delay -min 0 -clock clk $results
set_load 0.05 $results
