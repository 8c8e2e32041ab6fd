Bugsip efficiency at 1 mW in, set point 1.0 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=2.0 rsrc=1k vref=1.0 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=3m
.tran 1n {tstop} 0 0.2u uic
.include benches/converter_run.spice
.end
