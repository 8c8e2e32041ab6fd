* WAKE RUN
* Writes the vectors that benches/wake.tcl reads, then the run's CPU time and point count.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin_c) i(l1) v(vout_src) v(vref) v(xdut.gn) v(xdut.p)
.endc
.include benches/pulse_stop.spice
.control
let vin = v(vin_c)
let il = i(l1)
let vout = v(vout_src)
let vref = v(vref)
let gate = v(xdut.gn)
wrdata wake.dat vin il vout vref gate
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
