ZCD: static trip, delay on the 10 uW ramp, supply currents and the 10 uW rectifier turn-off
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/zcd.spice
.include ip/drivers.spice
.include ip/power.spice
.include ip/seq.spice
.include ip/oneshot.spice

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

* PULSE AT 10 UW
* A second copy of the ZCD ends one 10 uW pulse through the macro's own path: the sequencer and
* the one-shot from their schematics, the drawn drivers and the drawn power stage. The peak, the
* falling slope and the rectifier's drop then come from the circuit at each corner, with VIN held
* at the 10 uW set point of 0.5 V and the 22 uH, 0.4 ohm inductor.
.param vin=0.5 tcmp=1u
VINS vin 0 {vin}
LIND vin il_a 22u
RIND il_a il_b 0.4
VIL il_b lx_pkg 0
RPLX lx_pkg lxp 50m
VSUP vsup 0 {vdd}
RPOUT vsup voutp 50m
RPGND pgnd 0 50m

* The VIN comparator stands in as two gates fed by a 300 ns pulse.
VCMP cmpi 0 pwl(0 0 {tcmp} 0 {tcmp+2n} {vdd} {tcmp+300n} {vdd} {tcmp+302n} 0)
XCP1 cmpn cmpi voutp voutp sg13_hv_pmos w=2u l=0.4u
XCN1 cmpn cmpi 0 0 sg13_hv_nmos w=1u l=0.45u
XCP2 cmp cmpn voutp voutp sg13_hv_pmos w=2u l=0.4u
XCN2 cmp cmpn 0 0 sg13_hv_nmos w=1u l=0.45u
* BGOOD starts low, so the operating point has the pulse latch held in reset.
VBG bgood 0 pwl(0 0 0.3u 0 0.4u {vdd})
RHI high 0 10k

* The hold-off's bias unit takes PB and NB from one 20 nA unit each.
IPB pb 0 20n
XPBD pb pb voutp voutp sg13_hv_pmos w=2u l=10u
INB voutp nb 20n
XNBD nb nb 0 0 sg13_hv_nmos w=2u l=4u

XSEQ cmp high done zcp tout bgood nb pb p non pon damp dampb voutp 0 seq
XONE p done voutp 0 oneshot
XTOUT done tout voutp 0 oneshot rlen=2700u
XZCD lxp voutp p pon zcp voutp 0 zcd
XDRV non pon gn gp voutp 0 drivers
XPWR lxp vin gn gp damp dampb voutp pgnd 0 power

* wire loads as in the macro
XW1 cmp 0 cparasitic c=20f
XW2 done 0 cparasitic c=20f
XW3 zcp 0 cparasitic c=30f
XW4 non 0 cparasitic c=20f
XW5 pon 0 cparasitic c=20f
XW6 gn 0 cparasitic c=200f
XW7 gp 0 cparasitic c=200f
XW8 p 0 cparasitic c=40f

* The pulse latch has two stable states with the comparator low, so the operating point is
* pointed at the idle one.
.nodeset v(p)=0 v(non)=0 v(pon)=0 v(gn)=0 v(gp)={vdd}
+ v(damp)={vdd} v(dampb)=0 v(xseq.ch)={vdd} v(xseq.trip)=0 v(xseq.hold)={vdd}

* The one-shot's varicap leaves inner nodes without a DC path, as in the one-shot bench.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 rshunt=1e13
.tran 0.5n 47u 0 10n

* Trip and delay are read by benches/zcd_block.tcl from the written vectors. ZC pulses for up to
* about 100 ns after FULL while the pair recovers from the LX step, so the decision is the rise of
* ZC that no fall follows before FULL falls.
.control
set wr_singlescale
set wr_vecnames
save v(vdiff) v(zc) v(full) v(vout) i(VDDS) i(VOUTS) i(VLX) i(VIL) v(p) v(gp) v(zcp) v(voutp)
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
let il = i(VIL)
let pulse = v(p)
let rectifier = v(gp)
let decision = v(zcp)
wrdata zcd_block.dat diff output gate supply il pulse rectifier decision
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
