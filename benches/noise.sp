plumsar comparator noise at the firing point

* The figure is an estimate from .noise. A dynamic comparator has no valid
* operating point while it integrates, so the first-stage drains are held at
* their firing-point voltage by bench-only sources through large resistors,
* with the tail on, and the input-referred density is integrated up to
* 1/(2 T_int). T_int comes from a transient of this deck at each common mode,
* from clkc rising to lp crossing a quarter of vdda, where the second stage fires.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* inputs through the DAC, as in the converter
* Each top plate sits behind 2.7 pF of MIM and a 200 ohm bottom-plate source.
* The 10 Gohm resistors set the top plates at the operating point, so a dc
* difference reaches the gates in the transient, while above 1 kHz the
* differential source drives the gates only through the DAC capacitance.
vcm cm 0 0.76
vdiff diff 0 dc 0 ac 1
vbot bot 0 0.45
ebotp drivep bot diff 0 0.5
ebotn driven bot diff 0 -0.5
rbotp drivep botp 200
rbotn driven botn 200
xcdacp inp botp sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1
xcdacn inn botn sky130_fd_pr__cap_mim_m3_1 W=36.5 L=36.5 MF=1
esetp setp cm diff 0 0.5
esetn setn cm diff 0 -0.5
rsetp inp setp 10G
rsetn inn setn 10G

* clock, pulsed in the transient and held high for .noise
vclk clkd 0 dc {vdd} pulse(0 {vdd} 5n 0.5n 0.5n 30n 62.5n)
rclk clkd clka 50
xclk clka vssa vssa vdda vdda clkc sky130_fd_sc_hd__clkbuf_2

xdut inp inn clkc comp vdda vssa vssa comparator

* comp load, a logic flop and 5 fF of wire
xff vssa comp vssa vssa vddd vddd q sky130_fd_sc_hd__dfxtp_1
cwire comp 0 5f

* firing-point hold, open during the transient
rholdp xdut.dp holdp 1e12
rholdn xdut.dn holdn 1e12
vholdp holdp 0 0
vholdn holdn 0 0

.control
set num_threads=1
set hold = 1
set rhold = 1e6
set flow = 1e3
set index = 0

foreach cmv 0.70 0.82
  alter vcm dc = $cmv
  alter rholdp = 1e12
  alter rholdn = 1e12
  alter vdiff dc = 1e-3

  * integration time from the transient
  tran 5p 12n 0 0.02n
  let half = v(vdda)[0]/2
  let quarter = v(vdda)[0]/4
  let tclk = -1
  let tfire = -1
  meas tran tclk when v(clkc)=half rise=1
  meas tran tfire when v(xdut.lp)=quarter rise=1
  if tclk < 0
    echo "error: clkc never rose"
    quit 1
  end
  if tfire < tclk
    echo "error: the second stage never fired"
    quit 1
  end
  meas tran vfirep find v(xdut.dp) at=tfire
  meas tran vfiren find v(xdut.dn) at=tfire
  let vfire = (vfirep + vfiren)/2
  let tint = tfire - tclk
  let fhigh = 1/(2*tint)
  set vfire = "$&vfire"
  set tint = "$&tint"
  set fhigh = "$&fhigh"

  * hold the drains at the firing point
  alter vdiff dc = 0
  if $hold = 1
    alter rholdp = $rhold
    alter rholdn = $rhold
    * bisection on the hold voltage, by count
    let bound = $vfire
    set low = "$&bound"
    let bound = $vfire + 100
    set high = "$&bound"
    repeat 32
      let middle = ($low + $high)/2
      set middle = "$&middle"
      alter vholdp dc = $middle
      alter vholdn dc = $middle
      op
      let vdrain = (v(xdut.dp) + v(xdut.dn))/2
      if vdrain > $vfire
        set high = $middle
      else
        set low = $middle
      end
    end
  end
  op
  let vdrain = (v(xdut.dp) + v(xdut.dn))/2
  let vds = (v(xdut.xp) + v(xdut.xn))/2 - v(xdut.tail)
  set vdrain = "$&vdrain"
  set vds = "$&vds"

  * pair gain at the hold point
  ac lin 1 1e6 1e6
  let gain = mag(v(xdut.dp) - v(xdut.dn))
  set gain = "$&gain"
  echo "cm $cmv: t_int $tint s, firing point $vfire V, drains $vdrain V, pair vds $vds V, gain $gain"
  if $vds < 0.15
    echo "error: input pair not in saturation"
    quit 1
  end
  if $gain < 10
    echo "error: first-stage gain too low for a noise estimate"
    quit 1
  end
  let error = abs($vdrain - $vfire)
  if error > 0.02
    echo "error: drains not held at the firing point"
    quit 1
  end

  * input-referred noise up to 1/(2 T_int)
  noise v(xdut.dp, xdut.dn) vdiff dec 40 $flow $fhigh
  setplot previous
  let density = inoise_spectrum
  let f = frequency
  let npoints = length(f)
  let power = 0
  let k = 1
  while k < npoints
    let power = power + (f[k] - f[k-1])*(density[k]^2 + density[k-1]^2)/2
    let k = k + 1
  end
  let noise_mv = 1000*sqrt(power)
  let tint_ns = 1e9*$tint
  echo "noise_mv = $&noise_mv"
  if $index = 0
    echo "noise_cm070_mv = $&noise_mv"
  else
    echo "noise_cm082_mv = $&noise_mv"
  end
  echo "t_int_ns = $&tint_ns"
  let index = $index + 1
  set index = "$&index"
end

shell tclsh $ROOT/scripts/comparator_cpu.tcl
.endc
.end
