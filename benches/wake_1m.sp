Bugsip wake-up from the open-circuit voltage of the 1 mW source
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=2.0 rsrc=1k vref=1.0 vddt_field=0
.param vin0={vsrc}

.include ip/bugsip.spice
.include benches/fixture.spice

* VOUT ramps in 100 us from the source's open-circuit voltage, or from its own level if that is lower
.param vout_start={min(vsrc, vdd)} vout_ramp=100u

* pulse latch started in its wrong state
.ic v(xdut.xseq.q)={vout_start} v(xdut.xseq.qb)=0

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.tran 1n 1m 0 0.5u uic
.control
save v(vin_c) i(l1) v(vref)
run
let settled = v(vref)[length(time) - 1] + 0.04
meas tran t_settle when v(vin_c)=$&settled fall=1
let settle_us = t_settle * 1e6
let il_max_ma = 1e3 * vecmax(abs(i(l1)))
echo "settle_us = $&settle_us"
echo "il_max_ma = $&il_max_ma"
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
