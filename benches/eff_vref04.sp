Bugsip at the low end of the set-point range, 8 uW in, set point 0.4 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.5 vddt=1.32
.param vsrc=0.8 rsrc=20k vref=0.4 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=40m
.tran 1n {tstop} 0 1u uic
.include benches/eff_zcd_run.spice
.end
