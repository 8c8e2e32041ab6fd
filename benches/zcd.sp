Bugsip inductor current at rectifier turn-off, 10 uW in
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=1.0 rsrc=25k vref=0.5 vddt_field=0

.include ip/bugsip.spice
.include benches/fixture.spice
* The figure comes from the second pulse, so the run stops as the third starts.
.param stop_pulse=3

* VIN starts 30 mV above the set point, so the first pulses fire in every sample
.param vin0={vref + 0.03}

.param tstop=120u
.tran 1n {tstop} 0 50n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(l1) v(xdut.p) v(xdut.gp) v(xdut.zc) v(vout_src)
.endc
.include benches/pulse_stop.spice
.control
let il = i(l1)
let pulse = v(xdut.p)
let gp = v(xdut.gp)
let zc = v(xdut.zc)
let vout = v(vout_src)
wrdata zcd.dat il pulse gp zc vout
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
