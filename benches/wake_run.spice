* WAKE RUN
* Writes the vectors that benches/wake.tcl reads, then the run's CPU time and point count.

* TIMEOUT REPLICA
* A copy of the timeout one-shot on its own supply, started once at 5 us, gives the run its own T.
Vtimeout_sup timeout_vdd 0 {vdd}
Vtimeout_in timeout_in 0 pwl(0 0 5u 0 5.002u {vdd} 20u {vdd} 20.002u 0)
XTI1P timeout_inb timeout_in timeout_vdd timeout_vdd sg13_hv_pmos w=2u l=0.4u
XTI1N timeout_inb timeout_in 0 0 sg13_hv_nmos w=1u l=0.45u
XTI2P timeout_start timeout_inb timeout_vdd timeout_vdd sg13_hv_pmos w=2u l=0.4u
XTI2N timeout_start timeout_inb 0 0 sg13_hv_nmos w=1u l=0.45u
Xtimeout_replica timeout_start timeout_done timeout_vdd 0 oneshot rlen=2700u
XTCL timeout_done 0 cparasitic c=30f

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin_c) i(l1) v(vout_src) v(vref) v(xdut.gn) v(xdut.p) v(timeout_start) v(timeout_done)
.endc
.include benches/pulse_stop.spice
.control
let vin = v(vin_c)
let il = i(l1)
let vout = v(vout_src)
let vref = v(vref)
let gate = v(xdut.gn)
let timeout_start = v(timeout_start)
let timeout_done = v(timeout_done)
wrdata wake.dat vin il vout vref gate timeout_start timeout_done
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
