Bugsip at the high end of the set-point range, 1 mW in, set point 1.1 V
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.5 vddt=1.08
.param vsrc=2.0 rsrc=1k vref=1.1 vddt_field=0
.param vin0={vref}

.include ip/bugsip.spice
.include benches/fixture.spice

.param tstop=3m
.tran 1n {tstop} 0 0.2u uic
.include benches/eff_zcd_run.spice
.end
