Design review
=============

The plumsar architecture was reviewed before any circuit work, against the specification alone, by working concrete cases through it by hand from the kit's model cards. Only faults that could be shown with a failing case were reported. The architecture was changed as listed here, and no limit of the specification was eased. The last column says whether the covering test or run exists in this project yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Comparator noise budgeted at slow_cold. At fast_hot the LVT pair's threshold drops, its gm/Id falls 2.5 to 3 times and kT rises 1.7 times, so a stage sized for 0.3 mV at slow_cold gives 0.6 to 0.8 mV.
     - serious
     - Size the comparator for noise at fast_hot and 0.82 V common mode, and for decision time at slow_cold and 0.70 V.
     - noise bench at every corner and both common modes; model SNDR rows at fast_hot; crossing at ff 125 C 1.7 V
     - partly done: noise bench at every corner and both common modes on the schematic; model SNDR and the crossing still open
   * - R2
     - The range pin reached only the logic. With the n half carrying the complement during tracking, 257 n-half units sampled vref and the extended range was off by up to 129 LSB at Vd = 0.1877 V.
     - serious
     - sar_logic decodes every select itself (s, up, un for eleven groups) with the tracking states of both ranges written out. The terminating units have their own group.
     - RTL testbench checks every select of every cycle in both ranges; dc_extended; the function bench converts right after each range change
     - done: RTL and gate-level testbench, dc_extended, function bench
   * - R3
     - The comparator's offset and noise rows are judged extracted, but only cdac was to be drawn.
     - serious
     - The comparator is drawn and extracted too, after cdac.
     - comparator_offset and comparator_noise on the extracted comparator
     - open: the comparator is not drawn yet
   * - R4
     - Whole-converter runs on transistors could need 20 to 60 CPU minutes for the ripple deck.
     - serious
     - Every whole-converter run stays under 12 CPU minutes at slow_cold and prints its CPU seconds. vddd is decoupled on the macro and each supply pin has 1 ohm in series. A ripple deck that still runs over is split into two processes.
     - cpu_s of each whole-converter bench at slow_cold; CI wall time
     - open: every whole-converter run prints its CPU seconds, and the runs take more than 12 minutes (Run times in the design notes)
   * - R5
     - The comparator common mode differed by 0.14 V between ranges, so the worst offset and noise point was never measured.
     - moderate
     - In the extended range C7 and C5 of both halves sample vref and the rest of the low quarter vssa, which holds the comparator near 0.76 V in both ranges. Offset and noise benches run at 0.70 V and 0.82 V.
     - offset and noise benches at both common modes; model parameters per range
     - done for the offset and noise benches; model parameters per range open
   * - R6
     - The rising clk edge both captured the decision and reset the comparator, so every decision could read as the reset value.
     - moderate
     - An SR latch holds comp while the comparator resets, and clkc falls 2 ns to 4 ns after the capturing edge.
     - phases delay bench at the corners and crossings; whole-converter run with the logic clock 2 ns late at fast_hot; flow hold slack on comp
     - partly done: SR latch and phases delay bench at the corners and crossings; skewed-clock run and flow hold slack open
   * - R7
     - $dist_normal works in integers, so a 0.3 mV sigma rounded to zero and the model's SNDR read 1.5 to 3 dB high.
     - moderate
     - Noise is drawn from seeded integers and scaled, with separate seeds for comparator and kT/C noise.
     - model unit test of the noise draw
     - open: the model is not built yet
   * - R8
     - .noise of a dynamic comparator has no valid operating point in the integration phase.
     - moderate
     - The noise deck holds the comparator at its firing point with a bench-only bias, integrates over 1/(2 T_int) with T_int from its own transient, and calls the figure an estimate.
     - noise bench against 2 k T gamma / (gm T_int); pair width doubled; a run without the bias must fail
     - partly done: under Noise bench in the design notes
   * - R9
     - The mixed column of cdac could not be drawn clean at the first pitch of the architecture.
     - moderate
     - A uniform 2.48 um pitch both ways, each bit of the mixed column in one run.
     - DRC and LVS of the drawn cdac; DAC bench on the extracted array
     - open: cdac is not drawn yet
   * - R10
     - At ff 125 C the wide LVT input branch, off, leaks into bottom plates that small vssa branches hold.
     - moderate
     - The bitswitch budget bounds the shift from off-branch leakage to 0.05 LSB at fast_hot.
     - bitswitch leakage bench at fast_hot and ff 125 C 1.7 V
     - done on the schematic
   * - R11
     - The latency was given as 11 cycles. Sampling is at 4.5 cycles and done at 15, so it is 10.5 cycles (656 ns).
     - note
     - Corrected.
     - function bench prints latency_ns
     - done: latency_ns of the function bench
