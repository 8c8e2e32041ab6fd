Bugsip wake-up from the open-circuit voltage of the 10 uW source
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=1.0 rsrc=25k vref=0.5 vddt_field=0
.param vin0={vsrc}

.include ip/bugsip.spice
.include benches/fixture.spice

* VOUT ramps in 100 us from the source's open-circuit voltage, or from its own level if that is lower
.param vout_start={min(vsrc, vdd)} vout_ramp=100u
.param stop_pulse=0

* LATCHES STARTED WRONG
* Pulse latch set, one-shot latch done, bias-good delay run out, and the comparator's first stage
* reading VIN below the set point.
.ic v(xdut.dampb)={vout_start} v(xdut.damp)=0
.ic v(xdut.xoneshot.q)={vout_start} v(xdut.xoneshot.qb)=0
.ic v(xdut.xbias.good)={vout_start}
.ic v(xdut.xcmp.first)={vout_start}

.param tstop=2m
.tran 1n {tstop} 0 0.5u uic
.include benches/wake_run.spice
.end
