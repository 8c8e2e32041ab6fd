* HARVESTER AND INPUT CAPACITOR
* The source is the Thevenin model of the rectified harvester.
Vsrc hsrc 0 {vsrc}
Rsrc hsrc vin_c {rsrc}
Cin vin_c 0 4.7u

* START
* The converter's latches give its full operating point no reliable solution, and a power-up ramp
* stalls the solver near VOUT 0.8 V. Every converter deck therefore starts with uic: VOUT is present
* from t = 0, the blocks power up from 0 V, and the input capacitor starts at vin0.
.ic v(vin_c)={vin0}

* SOLVER
* The bias and comparators carry nA, so abstol and chgtol stay tight. cshunt puts 0.1 fF from every
* circuit node to ground, because without it runs stopped at comparator flips with "timestep too
* small" that no smaller step recovered. trtol is 3. Its default of 7 took about half the points of
* trtol 1 with the same figures, but stopped 2 of 44 runs in the uic start or as the VIN
* comparator fell after a pulse, and reltol 1e-3 or a longer maximum step stopped short runs.
* KLU solves the same points as the default sparse solver in about 14 % less CPU.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 cshunt=1e-16 klu trtol=3

* LOOSE WINDOWS
* benches/pulse_stop.spice runs the three logic cascades of each pulse at reltol 3e-3 and trtol 7,
* for 15, 22 and 12 ns from their first logic edge, and everything else at the tight options
* above, which it sets again from these values.
.csparam tight_reltol=1e-4 tight_trtol=3
.csparam loose_reltol=3e-3 loose_trtol=7
.csparam window_start=15n window_done=22n window_zc=12n

* INDUCTOR
* The energy drawn from the input node is the source's energy less what the input capacitor
* stores. Zero-volt ammeters at this node stalled the solver, so there are none.
L1 vin_c il_b 22u
RL1 il_b lx_pkg 0.4

* PACKAGE
* Each lead is 50 mohm. The 1 nH of each lead is left out to save time points, because the LX
* lead rings near 470 MHz against the 115 pF of drain capacitance.
Rpk_lx lx_pkg lx 50m
Rpk_out vout_src vout 50m
Rpk_pg pgnd 0 50m
Rpk_ss vss 0 50m

* STORAGE NODE
* The storage capacitor is large enough to stand as a source at the corner's supply. VOUT starts
* at vout_start and ramps to vdd in vout_ramp. A deck that ramps it sets both after this file.
.param vout_start={vdd} vout_ramp=1u
Vout vout_src 0 pwl(0 {vout_start} {vout_ramp} {vdd})

* SET POINT AND TEST PINS
* The set point starts 100 mV high and steps to its value after 1 us. The operating point is then
* found with the comparator low and the sequencer idle, with no logic loop for it to settle.
Vref vref_src 0 pwl(0 {vref + 0.1} 1u {vref + 0.1} 1.1u {vref})
Rref vref_src vref 20k
Cref vref 0 20p
Vddt vddt_src 0 {vddt_field}
Rddt vddt_src vddt 10
Rtest test 0 10k
Rtck tck 0 10k
Rtdo tdo 0 1meg

* PULSE STOP
* benches/pulse_stop.spice ends a run when pulse number stop_pulse starts, so no run simulates more
* pulses than its figures use. A deck sets tstop, and stop_pulse 0 runs it to tstop.
.param stop_pulse=24
.csparam stop_pulse={stop_pulse}
.csparam run_end={tstop}
.csparam pulse_high={0.6 * vdd}
.csparam pulse_low={0.3 * vdd}

* DEVICE UNDER TEST
Xdut vout vss pgnd lx vin_c vref vddt test tck tdo bugsip
