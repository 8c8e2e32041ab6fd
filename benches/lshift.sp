Level shifter from VOUT to the tester supply
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.param vddt=1.2
.include ip/lshift.spice

* SUPPLIES
VSUP vdd 0 {vdd}
VDDT vddt 0 {vddt}
VDDT0 vddt0 0 0

* PULSE SOURCE
* A minimum VOUT-domain inverter stands in for the sequencer output.
VIN in_b 0 pwl(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd})
XP in in_b vdd vdd sg13_hv_pmos w=2u l=0.40u
XN in in_b 0 0 sg13_hv_nmos w=1u l=0.45u

* DEVICES UNDER TEST
* The second copy sees the field case with the tester supply at 0 V.
XLS in out vddt 0 lshift
XLS0 in out0 vddt0 0 lshift
CLOAD out 0 10f
CLOAD0 out0 0 10f

.option acct
.save v(in) v(out) i(vddt) i(vddt0)
.tran 0.05n 500n 0 0.5n

.meas tran tpd_rise trig v(in) val={vdd/2} rise=1 targ v(out) val={vddt/2} rise=1
.meas tran tpd_fall trig v(in) val={vdd/2} fall=1 targ v(out) val={vddt/2} fall=1
.meas tran i_high avg i(vddt) from=250n to=290n
.meas tran i_low avg i(vddt) from=450n to=490n
.meas tran i0_high avg i(vddt0) from=250n to=290n
.meas tran i0_low avg i(vddt0) from=450n to=490n

* FIGURES
.meas tran tpd_ns param='max(tpd_rise,tpd_fall)*1e9'
.meas tran i_static_na param='max(abs(i_high),abs(i_low))*1e9'
.meas tran i_vddt0_na param='max(abs(i0_high),abs(i0_low))*1e9'
.end
