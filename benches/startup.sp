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
set wr_singlescale
set wr_vecnames
run

* WAVEFORMS FOR THE START-UP FIGURES
option numdgt=9
let supply = i(VSUP)
let load = i(VLS)
let bias = i(VLM)
let rail = v(vdd)
let good = v(bgood)
wrdata startup.dat supply load bias rail good
.endc
.end
