Input clamp trip points, hysteresis, supply current and bleeder current with its bias
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/bias.spice
.include ip/clamp.spice
.include ip/oneshot.spice

* SUPPLY
* The clamp has its own supply source, so its current is read apart from the bias.
VSUP vdd 0 pwl 0 0 10u {vdd}
VCLAMP vdd vdd_clamp 0
XBIAS vdd 0 nb pb bgood bias
XCLAMP vin vref high p bgood nb pb pgnd vdd_clamp 0 clamp
RPGND pgnd 0 50m

* INPUTS
* VIN = VREF + VDIFF, both through 10 kohm and 1 pF. The set point is 0.4 V and then 1.1 V in the
* same run. At each, VDIFF moves to 40 mV in 10 us, ramps to 85 mV and back to 30 mV at 67 uV/us,
* and returns to 0. Keep the slope: the comparator's delay is near 18 us, and twice the slope
* raised the trip by 1.2 mV and the hysteresis by 2.4 mV at typical.
VCM cm 0 pwl 0 0.4 1825u 0.4 1835u 1.1
RREF cm vref 10k
XCR vref 0 cap_cmim w=26u l=26u
VDIFF vins cm pwl 0 0 300u 0 310u 40m 985u 85m 1810u 30m 1820u 0
+ 2015u 0 2025u 40m 2700u 85m 3525u 30m 3535u 0 3540u 0 3550u 0.9
RIN vins vin 10k
XCI vin 0 cap_cmim w=26u l=26u

* BLEEDER SOURCE
* VINS reaches 2.0 V at 3550 us, and from 3565 us BSTIFF and RIN join it to VIN with 10 ohm.
VGB gbleed 0 pwl 0 0 3555u 0 3565u 0.0999
BSTIFF vins vin I = v(vins, vin) * v(gbleed)

* PULSE INPUT
* P is held high for the trip points, so the bleeder stays off and the input sees only the pairs.
* It falls at 3570 us for the bleeder.
VP psrc 0 pwl 0 {vdd} 3570u {vdd} 3571u 0
RP psrc p 1k
XCP p 0 cparasitic c=20f

* ON-TIME AND TIMEOUT REPLICAS
* The one-shot and the timeout one-shot as the macro chains them, started once at 100 us, give
* the S1 limit from this run's own Ton and timeout.
VSTART startin 0 pwl(0 0 100u 0 100.002u {vdd} 120u {vdd} 120.002u 0)
XSTP startn startin vdd vdd sg13_hv_pmos w=2u l=0.4u
XSTN startn startin 0 0 sg13_hv_nmos w=1u l=0.45u
XSTP2 start startn vdd vdd sg13_hv_pmos w=2u l=0.4u
XSTN2 start startn 0 0 sg13_hv_nmos w=1u l=0.45u
XTON start done vdd 0 oneshot
XTIMEOUT done tout vdd 0 oneshot rlen=2700u
XCD done 0 cparasitic c=20f
XCT tout 0 cparasitic c=10f

* LOAD
* The set gate of the sequencer, one NOR4 input, and 10 fF of wire.
XLP lout high vdd vdd sg13_hv_pmos w=4.8u l=0.4u
XLN lout high 0 0 sg13_hv_nmos w=0.6u l=0.45u
XCW high 0 cparasitic c=10f

* cshunt puts 0.1 fF on every node, as in the converter fixture. Without it about one mismatch
* sample in 30 stopped with "timestep too small" at the bias core's resistor node.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 cshunt=1e-16 rshunt=1e13
.save v(high) v(vin) v(vref) v(vdd) i(VCLAMP) v(start) v(done) v(tout)

.control
tran 0.2u 3640u 0 1u
let rail = v(vdd)[length(v(vdd)) - 1]
let half = rail / 2

* Ton and timeout
meas tran tstart when v(start)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran ttout when v(tout)=$&half rise=1
let ton = tdone - tstart
let timeout = ttout - tdone
let ton_us = ton * 1e6
let timeout_us = timeout * 1e6

* trip points at both ends of the set-point range
foreach ref 0.4 1.1
  if $ref > 0.5
    unlet tup tdown vinup vrefup vindown vrefdown iclamp
    set idle = 1915u
    set up = 2015u
    set down = 2700u
    set suffix = vref11
  else
    set idle = 200u
    set up = 300u
    set down = 985u
    set suffix = vref04
  end
  meas tran tup when v(high)=$&half rise=1 from=$up
  meas tran tdown when v(high)=$&half fall=1 from=$down
  meas tran vinup find v(vin) at=tup
  meas tran vrefup find v(vref) at=tup
  meas tran vindown find v(vin) at=tdown
  meas tran vrefdown find v(vref) at=tdown
  let idle_end = $idle + 100u
  meas tran iclamp avg i(VCLAMP) from=$idle to=$&idle_end
  let trip = (vinup - vrefup) * 1e3
  let hyst = (vinup - vrefup - vindown + vrefdown) * 1e3
  let i_clamp = iclamp * 1e9
  let s1_margin = (timeout * rail / (timeout + ton) - vinup) * 1e3
  echo "trip_mv_$suffix = $&trip"
  echo "hyst_mv_$suffix = $&hyst"
  echo "s1_margin_mv_$suffix = $&s1_margin"
  echo "i_clamp_na_$suffix = $&i_clamp"
  echo "ton_us_$suffix = $&ton_us"
  echo "timeout_us_$suffix = $&timeout_us"
end

* bleeder at VIN 2.0 V from a stiff source, set point 1.1 V, P low
meas tran vbleed find v(vin) at=3630u
let i_bleed = (1.1 + 0.9 - vbleed) / 10 * 1e3
echo "i_bleed_ma = $&i_bleed"
echo "vin_bleed_v = $&vbleed"
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
