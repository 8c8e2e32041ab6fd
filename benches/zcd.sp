Bugsip inductor current at rectifier turn-off, 10 uW in
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=2.0 vddt=1.2
.param vsrc=1.0 rsrc=25k vref=0.5 vddt_field=0

.include ip/bugsip.spice
.include benches/fixture.spice
* The figure comes from the first pulse, so the loop below pauses as it starts.
.param stop_pulse=1

* VIN starts 30 mV above the set point, so the first pulse fires in every sample
.param vin0={vref + 0.03}

* BIAS START
* A conductance from PB to VSS that fades out over the first 100 ns starts the bias at once. Its own
* start-up kick takes about 0.5 us and leaves both comparators flipping until BGOOD rises. The first
* pulse then fires 0.6 to 1.6 us in, while the set point's filter is still charging. The figure does
* not depend on how the bias starts, because the one-shot and the ZCD bias themselves.
Bkick xdut.pb vss i=v(xdut.pb, vss) * 1e-3 * max(0, 1 - time / 100e-9)

.param tstop=120u
.tran 1n {tstop} 0 50n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(l1) v(xdut.p) v(xdut.gp) v(xdut.zc) v(vout_src)
.endc
.include benches/pulse_stop.spice

* RECTIFIER PHASE
* The run goes on from the start of the pulse until the rectifier's gate falls and rises again,
* and ends at its turn-off. Each pause must be at its armed edge, because a resume after a run
* that ended would start a new one from t = 0.
.control
delete all
stop when v(xdut.gp) < $&pulse_low
resume
let last = length(time) - 1
let level = v(xdut.gp)[last]
if level >= pulse_low
  echo "zcd: the rectifier did not turn on in the first pulse"
  quit 1
end

delete all
stop when v(xdut.gp) > $&pulse_high
resume
let last = length(time) - 1
let level = v(xdut.gp)[last]
if level <= pulse_high
  echo "zcd: the rectifier did not turn off in the first pulse"
  quit 1
end
.endc

.control
let il = i(l1)
let pulse = v(xdut.p)
let gp = v(xdut.gp)
let zc = v(xdut.zc)
let vout = v(vout_src)
wrdata zcd.dat il pulse gp zc vout
let points = length(time)
echo "time_points = $&points"
rusage trantime traniter
.endc
.end
