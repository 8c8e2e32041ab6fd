Comparator delay, trip point and supply current with its bias
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/bias.spice
.include ip/vcomp.spice

* SUPPLY
* A short ramp lets the bias start the way it does in the field.
VSUP vdd 0 pwl 0 0 10u {vdd}

* BIAS AND COMPARATOR
XBIAS vdd 0 nb pb bgood bias
XCMP vin vref comp nb pb vdd 0 vcomp

* INPUTS
* INP = INM + VDIFF, both through 10 kohm and 1 pF. Overdrive -10 mV, +10 mV step at
* 400 us, back at 500 us, then a slow ramp up and down for the trip points.
VCM cm 0 0.5
RREF cm vref 10k
XCR vref 0 cap_cmim w=26u l=26u
VDIFF vins cm pwl 0 -10m 400u -10m 400.01u 10m 500u 10m 500.01u -10m 600u -10m 1100u 10m 1600u -10m
RIN vins vin 10k
XCI vin 0 cap_cmim w=26u l=26u

* LOAD
* One sg13_hv gate input and 10 fF of wire.
XLP lout comp vdd vdd sg13_hv_pmos w=1u l=0.4u
XLN lout comp 0 0 sg13_hv_nmos w=0.45u l=0.45u
XCW comp 0 cparasitic c=10f

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.save v(comp) v(vin) v(vref) v(vdd) i(VSUP)

.control
foreach cm 0.5 0.7 1.0
  alter VCM dc = $cm
  if $cm > 0.5
    unlet trise tfall tup tdown vinup vrefup vindown vrefdown ivdd iramp
  end
  tran 0.2u 1.6m 0 0.5u
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran trise when v(comp)=$&half rise=1 from=400u
  meas tran tfall when v(comp)=$&half fall=1 from=500u
  meas tran tup when v(comp)=$&half rise=1 from=600u
  meas tran tdown when v(comp)=$&half fall=1 from=1100u
  meas tran vinup find v(vin) at=tup
  meas tran vrefup find v(vref) at=tup
  meas tran vindown find v(vin) at=tdown
  meas tran vrefdown find v(vref) at=tdown
  meas tran ivdd avg i(VSUP) from=200u to=400u
  meas tran iramp avg i(VSUP) from=600u to=1600u
  let tag = floor($cm * 10 + 0.5)
  let delay_rise = (trise - 400u) * 1e6
  let delay_fall = (tfall - 500u) * 1e6
  let i_vdd = -ivdd * 1e9
  let i_ramp = -iramp * 1e9
  let vup = vinup - vrefup
  let vdown = vindown - vrefdown
  let trip = (vup + vdown) / 2 * 1e3
  let hyst = (vup - vdown) * 1e3
  if tag < 10
    set suffix = cm0$&tag
  else
    set suffix = cm$&tag
  end
  echo "delay_rise_us_$suffix = $&delay_rise"
  echo "delay_fall_us_$suffix = $&delay_fall"
  echo "i_vdd_na_$suffix = $&i_vdd"
  echo "i_ramp_na_$suffix = $&i_ramp"
  echo "trip_mv_$suffix = $&trip"
  echo "hyst_mv_$suffix = $&hyst"
end
.endc
.end
