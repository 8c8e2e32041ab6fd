Bugsip output power at 100 uW in, set point 0.7 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=1.4 rsrc=4.9k vref=0.7 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=10m
.tran 1n {tstop} 0 0.5u uic
.include benches/converter_run.spice
.end
