Bugsip short wake-up above the input clamp, 1 mW source, set point 1.1 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.5 vddt=1.08
.param vsrc=2.0 rsrc=1k vref=1.1 vddt_field=0

* VIN starts above both the clamp's trip and T*VOUT/(T + Ton) at VOUT 1.5 V
.param vin0={vref + 0.15}

.include ip/bugsip.spice
.include benches/fixture.spice
.param stop_pulse=4

* LATCHES STARTED WRONG
* Pulse latch set, one-shot latch done, and the clamp's first stage reading VIN below its trip.
.ic v(xdut.dampb)={vdd} v(xdut.damp)=0
.ic v(xdut.xoneshot.q)={vdd} v(xdut.xoneshot.qb)=0
.ic v(xdut.xclamp.first)={vdd}

.param tstop=1m
.tran 1n {tstop} 0 0.5u uic
.include benches/wake_run.spice
.end
