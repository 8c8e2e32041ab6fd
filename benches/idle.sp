Bugsip controller power with no pulses
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=0.4 rsrc=25k vref=0.5 vddt_field=0
.param vin0=0.4

.include ip/bugsip.spice
.include benches/fixture.spice

* Power is taken from a transient, because a failed operating point would pass unseen.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.param tstop=2m
.tran 1n {tstop} 0 10u uic
.control
save v(vout_src) i(vout) v(xdut.p)
run
let p_vout = -v(vout_src) * i(vout)
meas tran p_ctrl avg p_vout from=1m to=2m
meas tran pulse_max max v(xdut.p) from=1m to=2m
let p_ctrl_nw = p_ctrl * 1e9
echo "p_ctrl_nw = $&p_ctrl_nw"
echo "pulse_max_v = $&pulse_max"
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
