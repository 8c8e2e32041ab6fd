Bias start-up on a VOUT ramp with the comparator load
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/bias.spice
.include ip/vcomp.spice

* SUPPLY RAMP
VOUT vout 0 pwl 0 0 100u {vdd}
RPKG vout vsup 1
VSUP vsup vdd 0

* BIAS AND COMPARATOR
* VIN rests 50 mV below VREF, as in idle.
XBIAS vdd 0 nb pb bgood bias
XCMP vin vref comp nb pb vdd 0 vcomp
VREFS vrefs 0 0.5
RREF vrefs vref 10k
VINS vins 0 0.45
RIN vins vin 10k
XCO comp 0 cparasitic c=15f

* MIRROR LOAD
* One PMOS bias unit into a diode, metered in its drain leg.
VLS vdd lsrc 0
XLP lmeter pb lsrc vdd sg13_hv_pmos w=2u l=10u
VLM lmeter lload 0
XLN lload lload 0 0 sg13_hv_nmos w=2u l=4u

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.save i(VSUP) i(VLS) i(VLM) v(bgood) v(vdd)
.tran 0.5u 2m 0 2u

.control
run
meas tran iref find i(VLM) at=2m
meas tran isup find i(VSUP) at=2m
meas tran iload find i(VLS) at=2m
let error = abs(i(VLM) - iref) - 0.1 * abs(iref)
meas tran tsettle when error=0 cross=last
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tgood when v(bgood)=$&half rise=1
let tearly = tsettle - 10u
meas tran vearly max v(bgood) from=0 to=$&tearly
let t_start_us = tsettle * 1e6
let i_bias_na = iref * 1e9
let i_total_na = (isup - iload) * 1e9
let t_good_us = tgood * 1e6
let bgood_early_mv = vearly * 1e3
echo "t_start_us = $&t_start_us"
echo "i_bias_na = $&i_bias_na"
echo "i_total_na = $&i_total_na"
echo "t_good_us = $&t_good_us"
echo "bgood_early_mv = $&bgood_early_mv"
.endc
.end
