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
.save v(vdiff) v(zc) i(VDDS) i(VOUTS) i(VLX)

* ZC is read only after the sequencer's 80 ns blanking, which hides its pulse while the pair
* recovers from the LX step.
.meas tran tzc1 when v(zc)={vdd/2} rise=1 td={tfull1+80n}
.meas tran vzc1 find v(vdiff) when v(zc)={vdd/2} rise=1 td={tfull1+80n}
.meas tran tzc2 when v(zc)={vdd/2} rise=1 td={tfull2+80n}
.meas tran vtrip find v(vdiff) when v(zc)={vdd/2} rise=1 td={tfull2+80n}
.meas tran tcross param='tfull1+2n+(vstart-vtrip)/rate'
.meas tran trip_mv param='vtrip*1e3'
.meas tran delay_ns param='(tzc1-tcross)*1e9'
.meas tran v_zc_mv param='vzc1*1e3'

.meas tran ifd avg i(VDDS) from={tfull1+150n} to={tfull1+300n}
.meas tran ifo avg i(VOUTS) from={tfull1+150n} to={tfull1+300n}
.meas tran ifl avg i(VLX) from={tfull1+150n} to={tfull1+300n}
.meas tran ild avg i(VDDS) from={tfull1-400n} to={tfull1-50n}
.meas tran ilo avg i(VOUTS) from={tfull1-400n} to={tfull1-50n}
.meas tran ill avg i(VLX) from={tfull1-400n} to={tfull1-50n}
.meas tran iod avg i(VDDS) from={tfull2-5u} to={tfull2-2u}
.meas tran ioo avg i(VOUTS) from={tfull2-5u} to={tfull2-2u}
.meas tran iol avg i(VLX) from={tfull2-5u} to={tfull2-2u}
.meas tran i_full_ua param='-(ifd+ifo+ifl)*1e6'
.meas tran i_light_ua param='-(ild+ilo+ill)*1e6'
.meas tran i_off_na param='-(iod+ioo+iol)*1e9'
.end
