Bugsip at 1 mW in with the set point at 0.5 V, with the input clamp's duty and bleeder power
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=2.0 rsrc=1k vref=0.5 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=3m
.tran 1n {tstop} 0 0.2u uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin_c) i(vsrc) v(vout_src) i(vout) v(xdut.p) v(lx) v(vref) v(xdut.high)
+ v(xdut.xclamp.drain)
.endc
.include benches/pulse_stop.spice
.control
let vin = v(vin_c)
let isrc = -i(vsrc)
let cin = 0 * time + 4.7e-6
let vout = v(vout_src)
let iout = i(vout)
let pulse = v(xdut.p)
let lx = v(lx)
let vref = v(vref)
wrdata eff.dat vin isrc cin vout iout pulse lx vref

* clamp duty and bleeder power over the second half of the run
* The bleeder current is the drop across its 100 ohm resistor, typical sheet value.
let t_end = time[length(time) - 1]
let t_half = t_end / 2
let high_level = v(xdut.high) / v(vout_src)
let p_bleed = v(vin_c) * (v(vin_c) - v(xdut.xclamp.drain)) / 100
meas tran clamp_duty avg high_level from=$&t_half to=$&t_end
meas tran p_bleed_avg avg p_bleed from=$&t_half to=$&t_end
meas tran vin_mean avg v(vin_c) from=$&t_half to=$&t_end
let p_bleed_uw = p_bleed_avg * 1e6
let vin_above_mv = (vin_mean - v(vref)[length(time) - 1]) * 1e3
echo "clamp_duty = $&clamp_duty"
echo "p_bleed_uw = $&p_bleed_uw"
echo "vin_above_mv = $&vin_above_mv"
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
