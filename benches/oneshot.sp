One-shot: Ton, reset time, charge per pulse and idle current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0
.include ip/oneshot.spice

* SUPPLIES
* The block has its own supply source so its current is measured alone.
VDUT vdut 0 {vdd}
VAUX vaux 0 {vdd}

* START FROM A SEQUENCER GATE
VPULSE startin 0 pulse(0 {vdd} 1u 2n 2n 3u 6u)
XDRP startn startin vaux vaux sg13_hv_pmos w=2u l=0.4u
XDRN startn startin 0 0 sg13_hv_nmos w=1u l=0.45u
XDRP2 start startn vaux vaux sg13_hv_pmos w=2u l=0.4u
XDRN2 start startn 0 0 sg13_hv_nmos w=1u l=0.45u

XDUT start done vdut 0 oneshot

* LOAD GATE AND WIRE
XLDP loadn done vaux vaux sg13_hv_pmos w=2u l=0.4u
XLDN loadn done 0 0 sg13_hv_nmos w=1u l=0.45u
XCLD done 0 cparasitic c=15f

* The kit's varicap leaves internal nodes without a DC path, and without rshunt, or with 1e15
* ohm, one or two mismatch samples in 30 found no operating point. 1e13 ohm draws 0.2 pA a
* node, far below the idle figure.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 rshunt=1e13
.tran 1n 14u 0 2n
.save v(start) v(done) i(VDUT)

.meas tran ton trig v(start) val={vdd/2} rise=2 targ v(done) val={vdd/2} rise=2
.meas tran treset trig v(start) val={vdd/2} fall=2 targ v(done) val={vdd/2} fall=2
.meas tran qpulse integ i(VDUT) from=6.5u to=12.5u
.meas tran iidle avg i(VDUT) from=12u to=12.9u

.meas tran ton_us param='ton*1e6'
.meas tran reset_ns param='treset*1e9'
.meas tran q_pulse_pc param='-qpulse*1e12'
.meas tran i_idle_na param='-iidle*1e9'
.end
