* The logic's clock 2 ns behind the pin's clk, for make skew (design review R6)
*
* An RC of 1 kohm and 2.76 pF crosses half of vddd 2 ns after the pin's clk does
* (0.5 ns edges, 40 fF of wire), and an ideal tanh buffer on vddd restores a 0.64 ns
* edge (10 to 90 %). The delay is a ratio of supply levels, so it holds at every
* corner; benches/skew_delay.sp measures it. A lossless line of 2 ns, tried first,
* made the run more than twice as long as the function deck's.
.subckt clock_delay clk clk_logic vddd vssd
rlate clk late 1k
clate late vssd 2.76p
blate clk_logic vssd v = v(vddd,vssd) * 0.5 * (1 + tanh(20 * (v(late,vssd) / v(vddd,vssd) - 0.5)))
.ends clock_delay
