plumsar comparator offset, decision time and power

* supplies
* The clock driver has its own source, so i(vdda) is the comparator alone.
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* DAC top plates, 2.7 pF of MIM each
* The top plates float as in the trials. Their level comes from the 10 Gohm
* resistors at the operating point, and the 27 ms time constant leaves them
* floating during the transient.
xcdacp inp botp sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1
xcdacn inn botn sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1
rbotp botp drivep 200
rbotn botn driven 200
vbotp drivep 0 dc 0.45 pwl(0 0.45 36.75n 0.45 37.25n 0.45)
vbotn driven 0 dc 0.45 pwl(0 0.45 36.75n 0.45 37.25n 0.45)
rsetp inp setp 10G
rsetn inn setn 10G
vsetp setp 0 0.76
vsetn setn 0 0.76

* clk for the logic flop, and clkc as not(clk) 3 ns late
vclk clkd 0 pulse({vddd} 0 5n 0.5n 0.5n 31.25n 62.5n)
rclk clkd clk 50
vclkc clkcd 0 pulse(0 {vdd} 8n 0.5n 0.5n 31.25n 62.5n)
rclkc clkcd clka 50
xdrv clka vssa vssa vdrv vdrv clkc sky130_fd_sc_hd__clkbuf_2

xdut inp inn clkc comp vdda vssa vssa comparator

* comp load, a logic flop and 5 fF of wire
xff clk comp vssa vssa vddd vddd q sky130_fd_sc_hd__dfxtp_1
cwire comp 0 5f

.control
set num_threads=1
save v(comp) v(q) v(clkc) v(vdda) v(vddd) i(vdda) v(vssa) v(inp) v(inn)
* every internal node, for the excursion beyond the rails
set internal = ( clkb clki xp xn dp dn tail tail2 lp ln lpb lnb q qb qm qbm compb )
foreach node $internal
  save v(xdut.$node)
end
let overshoot = 0
set overshoot_node = none
set preset = 0.05
set range = 0.04
set steps = 15

* Each common mode is searched twice, once after a decision that left comp
* low and once after one that left it high, so a memory of the previous
* decision shows up as hysteresis rather than hiding inside the offset.
foreach cmv 0.70 0.82
  * sign 1 leaves comp low before the decision under test, -1 leaves it high
  foreach sign 1 -1
    * trip-point search by bisection
    * A first decision at about 95 mV below or above the trip point sets comp.
    * The bottom plates then step back at the rising clk edge, as the DAC
    * does, for the decision under test.
    let low = -$range
    let high = $range
    set low = "$&low"
    set high = "$&high"
    repeat $steps
      let middle = ($low + $high)/2
      set middle = "$&middle"
      let vp = $cmv + $middle/2
      let vn = $cmv - $middle/2
      alter vsetp dc = $&vp
      alter vsetn dc = $&vn
      let bp = 0.45 - $sign*$preset
      let bn = 0.45 + $sign*$preset
      alter @vbotp[pwl] = [ 0 0.45 1n 0.45 1.5n $&bp 36.75n $&bp 37.25n 0.45 ]
      alter @vbotn[pwl] = [ 0 0.45 1n 0.45 1.5n $&bn 36.75n $&bn 37.25n 0.45 ]
      tran 10p 110n 0 0.1n
      meas tran before find v(comp) at=35n
      meas tran after find v(q) at=101n
      meas tran held find v(comp) at=109n
      foreach node $internal
        let above = vecmax(v(xdut.$node) - v(vdda))
        let below = vecmax(v(vssa) - v(xdut.$node))
        if above gt overshoot
          let overshoot = above
          set overshoot_node = "$node above vdda"
        end
        if below gt overshoot
          let overshoot = below
          set overshoot_node = "$node below vssa"
        end
      end
      let logic = v(vdda)[0]/2
      if $sign*(before - logic) gt 0
        echo "error: the first decision did not set comp"
        quit 1
      end
      if abs(held - after) gt logic
        echo "error: comp did not hold through the reset"
        quit 1
      end
      if after gt logic
        set high = $middle
      else
        set low = $middle
      end
    end
    let trip = 500*($low + $high)
    let margin = 1000*$range - abs(trip)
    if margin lt 0.1
      echo "error: trip point outside the search range"
      quit 1
    end
    if $sign gt 0
      set trip_low = "$&trip"
    else
      set trip_high = "$&trip"
    end
  end
  let offset = ($trip_low + $trip_high)/2
  let hysteresis = $trip_high - $trip_low
  if $cmv lt 0.75
    echo "offset_cm070_mv = $&offset"
    echo "hysteresis_cm070_mv = $&hysteresis"
    set offset_low_cm = "$&offset"
  else
    echo "offset_cm082_mv = $&offset"
    echo "hysteresis_cm082_mv = $&hysteresis"
    set offset_high_cm = "$&offset"
    set trip_low_cm082 = "$trip_low"
  end
end

* excursion beyond the rails over every search run
let overshoot_mv = 1000*overshoot
echo "overshoot_mv = $&overshoot_mv"
echo "largest excursion: $overshoot_node"

* kickback as input-referred error at the decision
* The bottom plates sit behind the DAC's real unequal impedances: the p half
* on the vref branches (0.42 ns on 2.71 pF) and the n half on the vssa
* branches (0.3 ns). The trip point moves by the part of the kick that comes
* back differentially before the latch fires. The search repeats the one at
* 0.82 V after a low decision, so the shift is the kick alone.
alter rbotp = 155
alter rbotn = 111
let low = -$range
let high = $range
set low = "$&low"
set high = "$&high"
repeat $steps
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let vp = 0.82 + $middle/2
  let vn = 0.82 - $middle/2
  alter vsetp dc = $&vp
  alter vsetn dc = $&vn
  let bp = 0.45 - $preset
  let bn = 0.45 + $preset
  alter @vbotp[pwl] = [ 0 0.45 1n 0.45 1.5n $&bp 36.75n $&bp 37.25n 0.45 ]
  alter @vbotn[pwl] = [ 0 0.45 1n 0.45 1.5n $&bn 36.75n $&bn 37.25n 0.45 ]
  tran 10p 110n 0 0.1n
  meas tran after find v(q) at=101n
  let logic = v(vdda)[0]/2
  if after gt logic
    set high = $middle
  else
    set low = $middle
  end
end
let trip = 500*($low + $high)
let margin = 1000*$range - abs(trip)
if margin lt 0.1
  echo "error: kick trip point outside the search range"
  quit 1
end
let kick_mv = trip - $trip_low_cm082
echo "kick_mv = $&kick_mv"
alter rbotp = 200
alter rbotn = 200

* decision time at 0.70 V, 1 mV beyond the trip point
let vd = $offset_low_cm/1000 + 1e-3
let vp = 0.70 + vd/2
let vn = 0.70 - vd/2
alter vsetp dc = $&vp
alter vsetn dc = $&vn
let bp = 0.45 - $preset
let bn = 0.45 + $preset
alter @vbotp[pwl] = [ 0 0.45 1n 0.45 1.5n $&bp 36.75n $&bp 37.25n 0.45 ]
alter @vbotn[pwl] = [ 0 0.45 1n 0.45 1.5n $&bn 36.75n $&bn 37.25n 0.45 ]
tran 10p 110n 0 0.05n
let half = v(vdda)[0]/2
let tclkc = -1
let tcomp = -1
meas tran tclkc when v(clkc)=half rise=2
meas tran tcomp when v(comp)=half rise=1 td=60n
if tclkc < 0
  echo "error: clkc did not rise"
  quit 1
end
if tcomp < tclkc
  echo "error: comp did not rise for 1 mV"
  quit 1
end
let decision_ns = 1e9*(tcomp - tclkc)
echo "decision_ns = $&decision_ns"

* common-mode kick on the top plates, from before clkc rises to the decision
let common = (v(inp) + v(inn))/2
meas tran common_before find common at=70n
meas tran common_decision find common at=$&tcomp
let kick_cm_mv = 1000*(common_before - common_decision)
echo "kick_cm_mv = $&kick_cm_mv"

* power at 10 decisions per microsecond with alternating decisions
let supplyd = v(vddd)[0]
let supplya = v(vdda)[0]
alter @vclk[pulse] = [ $&supplyd 0 5n 0.5n 0.5n 49.5n 100n ]
alter @vclkc[pulse] = [ 0 $&supplya 8n 0.5n 0.5n 49.5n 100n ]
alter @vbotp[pwl] = [ 0 0.44 100n 0.44 100.5n 0.46 200n 0.46 200.5n 0.44 300n 0.44 300.5n 0.46 400n 0.46 400.5n 0.44 ]
alter @vbotn[pwl] = [ 0 0.46 100n 0.46 100.5n 0.44 200n 0.44 200.5n 0.46 300n 0.46 300.5n 0.44 400n 0.44 400.5n 0.46 ]
tran 10p 500n 0 0.1n
meas tran supply avg i(vdda) from=100n to=500n
let power_uw = -1e6*supply*v(vdda)[0]
echo "power_uw = $&power_uw"

shell tclsh $ROOT/scripts/comparator_cpu.tcl
.endc
.end
