Comparator offset, hysteresis and delay against VREF
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vref=0.7

* INPUT TIMING AND LEVELS
* VIN moves fast to the edge of a window around VREF, crosses the window slowly and returns
* the same way. Both trip points must lie inside the window.
.param tstart=150u span=30m window=15m fast=100 slow=2
.param tin={(span - window) / fast} tcross={2 * window / slow}
.param tturn={tstart + 2 * tin + tcross + 50u}
.csparam ramps_end={2 * tturn - tstart}
.csparam window_edge={window}

.include ip/bias.spice
.include ip/vcomp.spice

* SUPPLY AND BIAS
VSUP vdd 0 {vdd}
XBIAS vdd 0 nb pb bgood bias
XCMP vin vref comp nb pb vdd 0 vcomp

* SET POINT
VREFS vref_src 0 {vref}
XRREF vref_src vref 0 rppd w=1u l=38.5u
XCREF vref 0 cap_cmim w=26u l=26u

* INPUT
VINS vin_src 0 pwl(0 {vref-span} {tstart} {vref-span}
+ {tstart+tin} {vref-window} {tstart+tin+tcross} {vref+window} {tstart+2*tin+tcross} {vref+span}
+ {tturn} {vref+span} {tturn+tin} {vref+window} {tturn+tin+tcross} {vref-window}
+ {tturn+2*tin+tcross} {vref-span})
XRIN vin_src vin 0 rppd w=1u l=38.5u
XCIN vin 0 cap_cmim w=26u l=26u

* LOAD
XLP lout comp vdd vdd sg13_hv_pmos w=1u l=0.4u
XLN lout comp 0 0 sg13_hv_nmos w=0.45u l=0.45u
XCW comp 0 cparasitic c=10f

* START
* The operating point is sought near the running bias with the output low. The input rests
* 30 mV below VREF for 150 us, so a node that the solver leaves unsettled settles before the
* ramps begin.
.nodeset v(pb)={vdd-0.7} v(nb)=0.52 v(xbias.x)=0.49 v(xbias.y)=0.42
.nodeset v(xbias.start)=0 v(xbias.sense)={vdd} v(xbias.good)={vdd} v(xbias.goodn)=0 v(bgood)={vdd}
.nodeset v(xcmp.first)={vdd} v(xcmp.second)=0 v(xcmp.third)={vdd} v(comp)=0

* Trapezoidal integration. With gear, about one sample in ten stopped with a timestep too small
* at the bias core's resistor node as the comparator flipped on a slow ramp.
.option method=trap reltol=1e-4 abstol=1e-14 chgtol=1e-17
.save v(comp) v(vin) v(vref) v(vdd)

.control
* A failed pass or measure quits with an error code before any figure is printed. Each
* measure result is preset to -1, because a failed measure keeps its old value.

* SLOW RAMPS
* The rising trip is taken on the way up and the falling trip on the way down, both at 2 V/s.
set ramps_end = $&ramps_end
tran 1u $ramps_end 0 50u
let half = v(vdd)[length(v(vdd)) - 1] / 2
set half = $&half
let turn = ramps_end / 2
set turn = $&turn
let up = -1
let down = -1
meas tran up when v(comp)=$half rise=1 from=150u to=$turn
meas tran down when v(comp)=$half fall=1 from=$turn
if time[length(time) - 1] < ramps_end | up < 0 | down < 0
  echo "Error: the comparator did not trip on the slow ramps"
  quit 1
end
let diff = v(vin) - v(vref)
let trip_up = -1
let trip_down = -1
meas tran trip_up find diff at=up
meas tran trip_down find diff at=down
if trip_up = -1 | trip_down = -1 | abs(trip_up) > window_edge - 1m | abs(trip_down) > window_edge - 1m
  echo "Error: a trip point lies outside the slow window"
  quit 1
end
let vref_level = v(vref)[0]
let step_low = vref_level + trip_down - 10m
let step_high = vref_level + trip_up + 10m
set trip_up = $&trip_up
set trip_down = $&trip_down
set step_low = $&step_low
set step_high = $&step_high
let points = length(time)
set points = $&points

* DELAY STEPS
* From 10 mV below the falling trip point to 10 mV above the rising one at 150 us, and back
* at 250 us, with 100 ns edges.
alter @vins[pwl] = [ 0 $step_low 150u $step_low 150.1u $step_high 250u $step_high 250.1u $step_low ]
tran 1n 350u 0 2u
let rise = -1
let fall = -1
meas tran rise when v(comp)=$half rise=1 from=150u to=250u
meas tran fall when v(comp)=$half fall=1 from=250u
if time[length(time) - 1] < 350u | rise < 0 | fall < 0
  echo "Error: the comparator did not follow the delay steps"
  quit 1
end
let points = $points + length(time)

* FIGURES
let offset_mv = ($trip_up + $trip_down) / 2 * 1e3
let hysteresis_mv = ($trip_up - $trip_down) * 1e3
let delay_rise_us = (rise - 150.05u) * 1e6
let delay_fall_us = (fall - 250.05u) * 1e6
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_rise_us = $&delay_rise_us"
echo "delay_fall_us = $&delay_fall_us"
echo "time_points = $&points"
.endc
.end
