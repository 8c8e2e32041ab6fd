Pulse stop on a known pulse train
* A subcircuit with an internal node p stands in for the converter. P rises every 10 us from
* 5 us on. ABORT_AT, when positive, adds a node with no solution from that time on, so the run
* stops with "timestep too small".
.subckt stand_in out
Vp p 0 pulse(0 2 5u 0.1u 0.1u 3u 10u)
Rout p out 1k
.ends stand_in
Xdut out stand_in
Bbad bad 0 I = (time > {abort_at}) * ({abort_at} > 0) * (v(bad) > 0.5 ? 1 : -1)
Rbad bad 0 1k
.csparam stop_pulse={stop_pulse}
.csparam run_end={tstop}
.csparam pulse_high={0.6 * 2}
.csparam pulse_low={0.3 * 2}
.tran 10n {tstop} 0 0.2u uic
.control
save v(xdut.p)
.endc
.include benches/pulse_stop.spice
.control
let last_time = time[length(time) - 1]
echo "last_time = $&last_time"
.endc
.end
