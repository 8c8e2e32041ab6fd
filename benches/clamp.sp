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
* VIN = VREF + VDIFF, both through 10 kohm and 1 pF. VDIFF ramps from 0 to 100 mV and back at
* 67 uV/us, slow beside the comparator's delay.
VCM cm 0 0.4
RREF cm vref 10k
XCR vref 0 cap_cmim w=26u l=26u
VDIFF vins cm pwl 0 0 300u 0 1800u 100m 3300u 0
RIN vins vin 10k
XCI vin 0 cap_cmim w=26u l=26u

* PULSE INPUT
* P is held high for the trip points, so the bleeder stays off and the input sees only the pairs.
VP psrc 0 {vdd}
RP psrc p 1k
XCP p 0 cparasitic c=20f

* ON-TIME AND TIMEOUT REPLICAS
* The one-shot and the timeout one-shot as the macro chains them, started once at 100 us in every
* run, give the S1 limit from this run's own Ton and timeout.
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
* trip points at both ends of the set-point range
foreach ref 0.4 1.1
  alter VCM dc = $ref
  if $ref > 0.5
    unlet tup tdown vinup vrefup vindown vrefdown iclamp tstart tdone ttout
  end
  tran 0.2u 3.3m 0 0.5u
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran tup when v(high)=$&half rise=1 from=300u
  meas tran tdown when v(high)=$&half fall=1 from=1800u
  meas tran vinup find v(vin) at=tup
  meas tran vrefup find v(vref) at=tup
  meas tran vindown find v(vin) at=tdown
  meas tran vrefdown find v(vref) at=tdown
  meas tran iclamp avg i(VCLAMP) from=200u to=300u
  let trip = (vinup - vrefup) * 1e3
  let hyst = (vinup - vrefup - vindown + vrefdown) * 1e3
  let i_clamp = iclamp * 1e9

  * S1 limit from this run's Ton and timeout
  meas tran tstart when v(start)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  meas tran ttout when v(tout)=$&half rise=1
  let ton = tdone - tstart
  let timeout = ttout - tdone
  let s1_margin = (timeout * v(vdd)[length(v(vdd)) - 1] / (timeout + ton) - vinup) * 1e3
  let ton_us = ton * 1e6
  let timeout_us = timeout * 1e6
  let tag = floor($ref * 10 + 0.5)
  if tag < 10
    set suffix = vref0$&tag
  else
    set suffix = vref$&tag
  end
  echo "trip_mv_$suffix = $&trip"
  echo "hyst_mv_$suffix = $&hyst"
  echo "s1_margin_mv_$suffix = $&s1_margin"
  echo "i_clamp_na_$suffix = $&i_clamp"
  echo "ton_us_$suffix = $&ton_us"
  echo "timeout_us_$suffix = $&timeout_us"
end

* bleeder at VIN 2.0 V from a stiff source, set point 1.1 V, P low
alter VCM dc = 1.1
alter VP dc = 0
alter RIN resistance = 10
alter VDIFF pwl = [ 0 0.9 1m 0.9 ]
tran 0.2u 400u 0 0.5u
meas tran vbleed find v(vin) at=390u
let i_bleed = (1.1 + 0.9 - vbleed) / 10 * 1e3
echo "i_bleed_ma = $&i_bleed"
echo "vin_bleed_v = $&vbleed"
.endc
.end
