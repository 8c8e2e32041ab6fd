ZCD: static trip, delay on the 10 uW ramp and supply currents
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/zcd.spice

* RAMPS
* Pulse 1 is the 10 uW case, 22.7 mV falling at 68 uV/ns. Pulse 2 falls at 0.25 uV/ns and
* gives the static trip.
.param rate=6.8e4 vstart=0.0227
.param tfull1=1.5u tfull2=10u rateslow=250 vslow=0.007
.csparam tfull1={tfull1} tfull2={tfull2}

* SUPPLIES
VDDS vdds 0 {vdd}
VOUTS vout 0 {vdd}
VAUX vaux 0 {vdd}

* RECTIFIER STAND-IN
* LX sits near 0 V in Ton and then follows the rectifier's drop through 1 ohm.
VLX lxs 0 pwl(0 0.5 0.5u 0.5 0.502u 0.05 {tfull1} 0.05 {tfull1+2n} {vdd+vstart}
+ {tfull1+2n+500n} {vdd+vstart-rate*500n} {tfull1+550n} 0.5
+ {tfull2-1u} 0.5 {tfull2-1u+2n} 0.05 {tfull2} 0.05 {tfull2+2n} {vdd+vslow}
+ {tfull2+2n+36u} {vdd+vslow-rateslow*36u})
RLX lxs lx 1

* ENABLES FROM SEQUENCER GATES
VENI eni 0 pwl(0 0 0.5u 0 0.502u {vdd} {tfull1+500n} {vdd} {tfull1+502n} 0
+ {tfull2-1u} 0 {tfull2-1u+2n} {vdd})
VFLI fli 0 pwl(0 0 {tfull1} 0 {tfull1+2n} {vdd} {tfull1+500n} {vdd} {tfull1+502n} 0
+ {tfull2} 0 {tfull2+2n} {vdd})
XEP1 enn eni vaux vaux sg13_hv_pmos w=2u l=0.4u
XEN1 enn eni 0 0 sg13_hv_nmos w=1u l=0.45u
XEP2 en enn vaux vaux sg13_hv_pmos w=2u l=0.4u
XEN2 en enn 0 0 sg13_hv_nmos w=1u l=0.45u
XFP1 fulln fli vaux vaux sg13_hv_pmos w=2u l=0.4u
XFN1 fulln fli 0 0 sg13_hv_nmos w=1u l=0.45u
XFP2 full fulln vaux vaux sg13_hv_pmos w=2u l=0.4u
XFN2 full fulln 0 0 sg13_hv_nmos w=1u l=0.45u

XDUT lx vout en full zc vdds 0 zcd
BDIFF vdiff 0 v=v(lx)-v(vout)

* SEQUENCER INPUT AND WIRE
XLDP zcn zc vaux vaux sg13_hv_pmos w=2u l=0.4u
XLDN zcn zc 0 0 sg13_hv_nmos w=1u l=0.45u
XCLD zc 0 cparasitic c=15f

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.tran 0.5n 47u 0 10n

* Trip and delay are read by benches/zcd_block.tcl from the written vectors. ZC pulses for up to
* about 100 ns after FULL while the pair recovers from the LX step, so the decision is the rise of
* ZC that no fall follows before FULL falls.
.control
set wr_singlescale
set wr_vecnames
save v(vdiff) v(zc) v(full) v(vout) i(VDDS) i(VOUTS) i(VLX)
run

* SUPPLY CURRENTS
* The windows follow tfull1 and tfull2 through .csparam. A .meas card beside this block would make
* ngspice run the transient twice in batch mode.
let full_from = tfull1 + 150n
let full_to = tfull1 + 300n
let light_from = tfull1 - 400n
let light_to = tfull1 - 50n
let off_from = tfull2 - 5u
let off_to = tfull2 - 2u
meas tran ifd avg i(VDDS) from=$&full_from to=$&full_to
meas tran ifo avg i(VOUTS) from=$&full_from to=$&full_to
meas tran ifl avg i(VLX) from=$&full_from to=$&full_to
meas tran ild avg i(VDDS) from=$&light_from to=$&light_to
meas tran ilo avg i(VOUTS) from=$&light_from to=$&light_to
meas tran ill avg i(VLX) from=$&light_from to=$&light_to
meas tran iod avg i(VDDS) from=$&off_from to=$&off_to
meas tran ioo avg i(VOUTS) from=$&off_from to=$&off_to
meas tran iol avg i(VLX) from=$&off_from to=$&off_to
let i_full_ua = -(ifd + ifo + ifl) * 1e6
let i_light_ua = -(ild + ilo + ill) * 1e6
let i_off_na = -(iod + ioo + iol) * 1e9
echo "i_full_ua = $&i_full_ua"
echo "i_light_ua = $&i_light_ua"
echo "i_off_na = $&i_off_na"

* WAVEFORMS FOR TRIP AND DELAY
option numdgt=9
let diff = v(vdiff)
let output = v(zc)
let gate = v(full)
let supply = v(vout)
wrdata zcd_block.dat diff output gate supply
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
