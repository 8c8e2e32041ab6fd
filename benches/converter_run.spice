* CONVERTER RUN
* Writes the vectors that benches/eff.tcl reads, then the run's CPU time and point count.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin_c) i(vsrc) v(vout_src) i(vout) v(xdut.p) v(lx) v(vref) v(xdut.xseq.hold)
.endc
.include benches/pulse_stop.spice
.control
let vin = v(vin_c)
let isrc = -i(vsrc)
let cin = 0 * time + 4.7e-6
let vout = v(vout_src)
let iout = i(vout)
let pulse = v(xdut.p)
let lx = v(lx)
let vref = v(vref)
let hold = v(xdut.xseq.hold)
wrdata eff.dat vin isrc cin vout iout pulse lx vref hold
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
