Sequencer timers: on-time, timeout, hold-off and the margins they set against the clamp and testmode
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.csparam rail={vdd}
.include ip/bias.spice
.include ip/vcomp.spice
.include ip/clamp.spice
.include ip/oneshot.spice
.include ip/seq.spice

* SUPPLIES
* The sequencer has its own source, so the hold-off's charge is read apart.
VSUP vdd 0 pwl 0 0 20u {vdd}
VSEQ vdd vdd_seq 0
XBIAS vdd 0 nb pb bgood bias
XCMP vin vref cmp nb pb vdd 0 vcomp
XCLAMP vinh vref high ph bgood nb pb pgnd vdd 0 clamp
XSEQ cmp high done zc tout bgood nb pb p non pon damp dampb vdd_seq 0 seq
XONESHOT p done vdd 0 oneshot
XTIMEOUT done tout vdd 0 oneshot rlen=2700u
RPGND pgnd 0 50m

* SET POINT
VREFS vrefs 0 1.1
RREF vrefs vref 10k
XCR vref 0 cap_cmim w=26u l=26u

* COMPARATOR INPUT
* VIN steps from 30 mV below the set point to 20 mV above it at 60 us, once the bias has
* settled. With ZC held low every rectifier phase runs to the timeout, and pulses repeat while
* the comparator is high. VEND takes VIN 300 mV lower as the second pulse starts, so the
* comparator falls during that pulse and no third one follows.
VDIFF vins vrefs pwl 0 -30m 60u -30m 60.1u 20m
VEND vinend vins 0
RIN vinend vin 10k
XCI vin 0 cap_cmim w=26u l=26u
RZC zc 0 10k

* CLAMP INPUT
* The clamp sees its own input, 30 mV above the set point while the pulses run and ramped in the
* second run. Its P is held high, so the bleeder stays off.
VHDIFF vinhs vrefs pwl 0 30m 1m 30m
RINH vinhs vinh 10k
XCIH vinh 0 cap_cmim w=26u l=26u
VP phs 0 {vdd}
RP phs ph 1k

* LOADS
* The driver and damper inputs, the ZCD, the level shifter and the wire that P reaches in the macro.
XLNP lnon non vdd vdd sg13_hv_pmos w=2u l=0.4u
XLNN lnon non 0 0 sg13_hv_nmos w=1u l=0.45u
XLPP lpon pon vdd vdd sg13_hv_pmos w=4u l=0.4u
XLPN lpon pon 0 0 sg13_hv_nmos w=2u l=0.45u
XLDP ldamp damp vdd vdd sg13_hv_pmos w=2u l=0.4u
XLDN ldamp damp 0 0 sg13_hv_nmos w=1u l=0.45u
XLBP ldampb dampb vdd vdd sg13_hv_pmos w=2u l=0.4u
XLBN ldampb dampb 0 0 sg13_hv_nmos w=1u l=0.45u
XC1 p 0 cparasitic c=60f
XC2 done 0 cparasitic c=20f
XC3 tout 0 cparasitic c=10f
XC4 non 0 cparasitic c=20f
XC5 pon 0 cparasitic c=40f
XC6 cmp 0 cparasitic c=20f
XC7 high 0 cparasitic c=20f
XC8 zc 0 cparasitic c=30f

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 cshunt=1e-16 rshunt=1e13
.save v(p) v(done) v(tout) v(xseq.hold) v(pb) v(vinh) v(vref) v(high) v(vdd) i(VSEQ)

* PULSES
* A 0.5 us maximum step once ended a rectifier phase 0.47 us early at typical and 2.5 V, so the
* pulses run at 0.1 us. The run pauses at the first pulse's edges and at the second one's start,
* and ends 195 us after that start.
.tran 0.1u 300u 0 0.1u

.control
let half = rail / 2
let quarter = rail / 4
let pulse_high = rail * 0.6
let pulse_low = rail * 0.3
stop when v(p) > $&pulse_high
run
let level = v(p)[length(time) - 1]
if level < pulse_high
  echo "Error: no first pulse"
  quit 1
end
delete all
stop when v(p) < $&pulse_low
resume
let level = v(p)[length(time) - 1]
if level > pulse_low
  echo "Error: the first pulse did not end"
  quit 1
end
delete all
stop when v(p) > $&pulse_high
resume
let level = v(p)[length(time) - 1]
if level < pulse_high
  echo "Error: no second pulse"
  quit 1
end
delete all
alter VEND dc = -300m
let run_end = time[length(time) - 1] + 195u
stop when time > $&run_end
resume
* run_end is armed with six digits, so the last point may fall short of it by that much
if time[length(time) - 1] < run_end * (1 - 1e-5)
  echo "Error: the pulse run ended early"
  quit 1
end
delete all
let high_p = v(p) gt pulse_high
let last = length(high_p) - 1
let edges = high_p[1,last] - high_p[0,last - 1]
let pulses = mean(edges gt 0) * length(edges)
if abs(pulses - 2) > 0.5
  echo "Error: $&pulses pulses where two were expected"
  quit 1
end

* second pulse
meas tran tprise when v(p)=$&half rise=2
meas tran tdone when v(done)=$&half rise=2
meas tran ttout when v(tout)=$&half rise=2
meas tran tpfall when v(p)=$&half fall=2
* The next pulse can clear the hold-off before hold reaches half the rail.
meas tran thold when v(xseq.hold)=$&quarter rise=1 from=$&tpfall
let ton = tdone - tprise
let timeout = ttout - tdone
let holdoff = thold - tpfall

* PB before and after P falls
let before = tpfall - 50n
let after = tpfall + 3u
meas tran pbbefore find v(pb) at=$&before
meas tran pbmin min v(pb) from=$&tpfall to=$&after

* charge of the sequencer in 185 us after the last pulse, with no pulse to follow
let qfrom = tpfall + 100n
let qto = tpfall + 185u
meas tran qhold integ i(VSEQ) from=$&qfrom to=$&qto

* testmode ceiling, 1 mA forced into VIN at VREF 0.5 V and 22 uH
let vin_test = 0.5
let toff = ton * vin_test / (rail - vin_test)
let peak = vin_test * ton / 22u
let period = peak * (ton + toff) / 2 / 1m
let ceiling = (period - holdoff - ton - toff) * 1e6

let ton_us = ton * 1e6
let timeout_us = timeout * 1e6
let timeout_ratio = timeout / ton
let holdoff_us = holdoff * 1e6
let period_us = period * 1e6
let q_hold_pc = qhold * 1e12
let pb_dip_mv = (pbbefore - pbmin) * 1e3
echo "ton_us = $&ton_us"
echo "timeout_us = $&timeout_us"
echo "timeout_ratio = $&timeout_ratio"
echo "holdoff_us = $&holdoff_us"
echo "testmode_period_us = $&period_us"
echo "ceiling_margin_us = $&ceiling"
echo "q_hold_pc = $&q_hold_pc"
echo "pb_dip_mv = $&pb_dip_mv"

* The next run starts a new plot, so the S1 level is kept as a string.
let s1_level = timeout * rail / (timeout + ton)
set s1_level = $&s1_level
let points = length(time)
set pulse_points = $&points
rusage trantime

* CLAMP TRIP
* A second run with no pulses, because VEND stays at -300 mV. The clamp's input ramps from 40 to
* 85 mV above the set point at 67 uV/us with a 1 us step, as in the clamp bench. An operating
* point at the full supply in place of the supply ramp found no solution at typical and 1.5 V,
* and a start with uic lost the run or moved the trip. A ramp from 45 mV at 70 us moved the
* trip at typical and 1.5 V by 0.6 mV.
alter VHDIFF pwl = [ 0 30m 100u 30m 110u 40m 785u 85m ]
tran 0.2u 790u 0 1u
if time[length(time) - 1] < 790u * (1 - 1e-9)
  echo "Error: the clamp run ended early"
  quit 1
end
let half = rail / 2
meas tran thigh when v(high)=$&half rise=1 from=100u
meas tran vinup find v(vinh) at=thigh
meas tran vrefup find v(vref) at=thigh
let trip_mv = (vinup - vrefup) * 1e3

* S1 margin
* A pulse must not start where the timeout rather than the ZCD would end it.
let s1_margin = ($s1_level - vinup) * 1e3
echo "trip_mv_vref11 = $&trip_mv"
echo "s1_margin_mv = $&s1_margin"
let points = $pulse_points + length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
