Gate drivers and power stage in one boost pulse
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/drivers.spice
.include ip/power.spice

* TIMING
* The rectifier opens at 95 % of the ideal toff, and a second, short pulse starts
* 1 ns later to exercise the dead time ahead of the switch.
.param vin=1.0 ton=1u ton2=0.3u
.param t1=100n
.param toff1={ton*vin/(vdd-vin)*0.95}
.param t2={t1+ton+1n+toff1}
.param t3={t2+1n}
.param toff2={ton2*vin/(vdd-vin)*0.95}
.param t4={t3+ton2+1n+toff2}
.param tstop={t4+1.5u}

* SUPPLIES AND PACKAGE
VSUP vsup 0 {vdd}
LOUT vsup vout_pkg 1n
ROUT vout_pkg vout 50m
LGND pgnd pgnd_pkg 1n
RGND pgnd_pkg 0 50m
* The drivers have their own source, so their energy is measured alone.
VDRV vdrv 0 {vdd}
VINS vin 0 {vin}
LIND vin il_a 22u
RIND il_a il_b 0.4
VIL il_b lx 0

* SEQUENCER OUTPUTS
* Stand-ins for minimum gates of the sequencer, fed by 1 ns edges.
VNONB non_b 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t1+ton} 0 {t1+ton+1n} {vdd}
+ {t3} {vdd} {t3+1n} 0 {t3+ton2} 0 {t3+ton2+1n} {vdd})
VPONB pon_b 0 pwl(0 {vdd} {t1+ton+1n} {vdd} {t1+ton+2n} 0 {t2} 0 {t2+1n} {vdd}
+ {t3+ton2+1n} {vdd} {t3+ton2+2n} 0 {t4} 0 {t4+1n} {vdd})
VDMP damp_in 0 pwl(0 {vdd} {t1-50n} {vdd} {t1-49n} 0 {t4} 0 {t4+1n} {vdd})
XBN1 non non_b vsup 0 bench_inverter
XBP1 pon pon_b vsup 0 bench_inverter
XBD1 dampb damp_in vsup 0 bench_inverter
XBD2 damp dampb vsup 0 bench_inverter

* DEVICE UNDER TEST
XDRV non pon gn_drv gp_drv vdrv 0 drivers
VGN gn_drv gn 0
VGP gp_drv gp 0
XPWR lx vin gn gp damp dampb vout pgnd 0 power

* DAMPING RESISTANCE
* A second stage held idle, its LX forced 20 mV above VIN.
VLXD lxd_src 0 {vin+0.02}
VLXDI lxd_src lxd 0
XIDLE lxd vin 0 vsup vsup 0 vsup 0 0 power

.subckt bench_inverter out in vdd vss
XP out in vdd vdd sg13_hv_pmos w=2u l=0.40u
XN out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends bench_inverter

* START
* Without these levels the operating point at the slow corner is found only by ngspice's
* transient fallback, which can leave a node unsettled. They are the idle state, with both
* switches off and the damper on.
.nodeset v(non)=0 v(pon)=0 v(damp)={vdd} v(dampb)=0 v(gn)=0 v(gp)={vdd}
.nodeset v(xdrv.non_gate)={vdd} v(xdrv.non_1)=0 v(xdrv.non_2)={vdd}
.nodeset v(xdrv.pon_gate)={vdd} v(xdrv.pon_1)=0 v(xdrv.pon_2)={vdd} v(xdrv.pon_3)=0
.nodeset v(xdrv.gp_sense_b)=0 v(xdrv.gp_sense)={vdd} v(xdrv.gp_delay)={vdd}
.nodeset v(xdrv.gp_delay_b)=0 v(xdrv.gp_off)={vdd}
.nodeset v(xdrv.gn_sense_b)={vdd} v(xdrv.gn_sense)=0 v(xdrv.gn_delay)=0 v(xdrv.gn_off)={vdd}
.nodeset v(xpwr.damp_n1)=0 v(xpwr.damp_n)={vdd} v(xpwr.damp_p1)={vdd} v(xpwr.damp_p)=0
.nodeset v(xidle.damp_n1)=0 v(xidle.damp_n)={vdd} v(xidle.damp_p1)={vdd} v(xidle.damp_p)=0

.option method=gear reltol=1e-4 acct
.save v(gn) v(gp) v(lx) v(pgnd) v(vout) v(vin) i(vdrv) i(vgn) i(vgp) i(vil) i(vlxdi)
.tran 0.1n {tstop} 0 0.5n

* DEAD TIMES AND EDGES
.meas tran dead_off trig v(gn) val={0.1*vdd} fall=1 targ v(gp) val={0.9*vdd} fall=1
.meas tran dead_on trig v(gp) val={0.9*vdd} rise=1 targ v(gn) val={0.1*vdd} rise=2
.meas tran tr_gn trig v(gn) val={0.1*vdd} rise=1 targ v(gn) val={0.9*vdd} rise=1
.meas tran tf_gn trig v(gn) val={0.9*vdd} fall=1 targ v(gn) val={0.1*vdd} fall=1
.meas tran tr_gp trig v(gp) val={0.1*vdd} rise=1 targ v(gp) val={0.9*vdd} rise=1
.meas tran tf_gp trig v(gp) val={0.9*vdd} fall=1 targ v(gp) val={0.1*vdd} fall=1

* GATE CHARGE AND ENERGY
.meas tran q_gn integ i(vgn) from={t1} to={t1+40n}
.meas tran q_gp integ i(vgp) from={t1+ton} to={t1+ton+40n}
.meas tran e_drv integ i(vdrv) from={t1-20n} to={t2+50n}

* ON-RESISTANCE
.meas tran v_sw_lx find v(lx) at={t1+0.9*ton}
.meas tran v_sw_gnd find v(pgnd) at={t1+0.9*ton}
.meas tran i_sw find i(vil) at={t1+0.9*ton}
.meas tran v_rect_lx find v(lx) at={t1+ton+0.2*toff1}
.meas tran v_rect_out find v(vout) at={t1+ton+0.2*toff1}
.meas tran i_rect find i(vil) at={t1+ton+0.2*toff1}
.meas tran i_peak max i(vil) from={t1} to={t2}
.meas tran i_damp find i(vlxdi) at={t1}

* DAMPING
.meas tran lx_max max v(lx) from={t4+1u} to={t4+1.2u}
.meas tran lx_min min v(lx) from={t4+1u} to={t4+1.2u}

* FIGURES
.meas tran dead_on_ns param='dead_on*1e9'
.meas tran dead_off_ns param='dead_off*1e9'
.meas tran tr_gn_ns param='tr_gn*1e9'
.meas tran tf_gn_ns param='tf_gn*1e9'
.meas tran tr_gp_ns param='tr_gp*1e9'
.meas tran tf_gp_ns param='tf_gp*1e9'
.meas tran e_gate_nj param='-e_drv*vdd*1e9'
.meas tran c_gn_pf param='q_gn/vdd*1e12'
.meas tran c_gp_pf param='-q_gp/vdd*1e12'
.meas tran r_sw_mohm param='(v_sw_lx-v_sw_gnd)/i_sw*1e3'
.meas tran r_rect_mohm param='(v_rect_lx-v_rect_out)/i_rect*1e3'
.meas tran r_damp_kohm param='0.02/i_damp*1e-3'
.meas tran il_peak_ma param='i_peak*1e3'
.meas tran lx_damp_mv param='max(abs(lx_max-vin),abs(lx_min-vin))*1e3'

.end
