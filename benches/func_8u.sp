Bugsip output power at 8 uW in, set point 0.4 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=0.8 rsrc=20k vref=0.4 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=40m
.tran 1n {tstop} 0 1u uic
.include benches/converter_run.spice
.end
