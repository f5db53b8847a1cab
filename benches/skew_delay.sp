* plumsar skew_delay: the logic clock's delay behind the pin's clk in the skew deck

.include skew_clock.spice

* the pin's clock as plumsar_bench.spice drives it, with the clk wire of the top level
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 50
cwclk clk 0 40f
xdelay clk clk_logic vddd 0 clock_delay

.control
set num_threads=1
tran 10p 200n
let half = v(vddd)[0] / 2
meas tran rise_s trig v(clk) val=$&half rise=2 targ v(clk_logic) val=$&half rise=2
meas tran fall_s trig v(clk) val=$&half fall=2 targ v(clk_logic) val=$&half fall=2
let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
