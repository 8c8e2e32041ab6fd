Pulse stop on a known pulse train
* A subcircuit with internal nodes stands in for the converter. P rises every 10 us from 5 us on,
* 5 ns after the sequencer's SET, the one-shot's SET rises 1 us and ZC 2.5 us after P, and P
* falls 2.6 us after it rises. ABORT_AT, when positive, adds a node with no solution from that
* time on, so the run stops with "timestep too small".
.subckt stand_in_seq
Vset set 0 pulse(0 2 4.995u 1n 1n 0.1u 10u)
.ends stand_in_seq
.subckt stand_in_oneshot
Vset set 0 pulse(0 2 6u 1n 1n 0.1u 10u)
.ends stand_in_oneshot
.subckt stand_in out
Vp p 0 pulse(0 2 5u 1n 1n 2.6u 10u)
Rout p out 1k
Vzc zc 0 pulse(0 2 7.5u 1n 1n 0.05u 10u)
Vbgood bgood 0 2
Xseq stand_in_seq
Xoneshot stand_in_oneshot
.ends stand_in
Xdut out stand_in
Bbad bad 0 I = (time > {abort_at}) * ({abort_at} > 0) * (v(bad) > 0.5 ? 1 : -1)
Rbad bad 0 1k
.csparam stop_pulse={stop_pulse}
.csparam run_end={tstop}
.csparam pulse_high={0.6 * 2}
.csparam pulse_low={0.3 * 2}
.csparam tight_reltol=1e-4 tight_trtol=3
.csparam loose_reltol=1e-3 loose_trtol=7
.csparam window_start=15n window_done=22n window_zc=12n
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
