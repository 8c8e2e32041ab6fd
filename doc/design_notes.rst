Design notes
============

Each note is a design attempt that failed on the schematic, with its cause and the fix we made.

Bias and comparator
-------------------

- The first run detector drove BGOOD straight from the start-up sense node. BGOOD rose at the end
  of the start-up kick, when the reference was 1.8 to 5.6 times its final value. The sense node now
  only ends the kick. A separate node is held reset while the start-up runs and then charged by one
  unit into 0.34 pF, so BGOOD follows the settled current.
- The first comparator had two five-transistor stages sharing one output node, each pair driving it
  from one drain. With one pair off (common mode 0.5 V at VDD 2.0 V) the node could not rise above
  the PMOS tail and the next stage stalled at its threshold, for a 44 us rise delay. Both halves of
  each pair now reach the node through mirrors, so it swings rail to rail.
- Comparator delay was 6 to 7.5 us at typical with 1.5u/15u mirrors and a 10 fF wire on the first
  node. Mirrors of 1u/10u and 5 fF gave 3.8 to 4.5 us at the same current.
- With one starved inverter after the first node, an input creeping through the trip point at
  2 uV/us cost about 40 pC of supply charge per output edge, mostly crowbar in the output inverter.
  A second starved inverter brought it to 11 pC.

- The first VIN comparator pairs of 12 and 8 um2 gave a 3-sigma offset (mean +- 3 sigma over 30
  samples) of 7.5 to 8.8 mV against the 7.2 mV that the offset-margin regulation rows assume.
  Lengthening them to 48 and 64 um2 brought VREF 0.7 and 1.1 V to +-6.1 mV and added 0.25 to
  0.5 us of delay. VREF 0.4 V stayed at +-9.4 mV, where we think the NMOS mirrors behind the PMOS
  pair set the spread.
- Doubling the width and length of the NMOS mirrors behind the PMOS pair (2/20 um) brought VREF
  0.4 V to +-5.4 mV (26 of 30 samples, 2026-12-22, schematic) but raised its delay from 7.2 to
  8.1 us, past the 6 us hold-off. We did not build it in before the converter runs are rechecked
  with the longer delay.
- The offset bench stopped with "timestep too small" at the bias core's resistor node in about one
  sample in ten as the comparator flipped on a slow ramp. Trapezoidal integration brought this to
  6 of 90, and tighter abstol or vntol only moved the failures to other samples. The 0.1 fF
  cshunt that cured the same stop in the clamp bench made it 11 of 90 with trapezoidal
  integration (``signoff sim signoff/bugsip.toml vcomp_offset --corner typ``, 2026-12-22,
  schematic), so the bench keeps its options.
- Third attempt at the offset: the doubled NMOS mirrors were built in together with the new
  hold-off. Over the 30 samples of each set point the spread was -4.6 to +5.3 mV at VREF 0.4 V,
  +-4.9 mV at 0.7 V and +-5.6 mV at 1.1 V, inside the 7.2 mV that the offset-margin rows take,
  but 12 of the 90 samples stopped with every node NaN (Run cost). The fall delay for a 10 mV step
  at typical went from 5.8 to 7.7 us to 7.6 to 9.0 us at VREF 0.4 V and from 3.5 to 5.0 us to 4.1
  to 5.8 us at 0.7 and 1.1 V, and the hysteresis at the corners rose by 0.3 to 0.4 mV
  (``signoff sim signoff/bugsip.toml vcomp_offset --corner typ --samples 30`` and ``signoff sim
  benches/crossings.toml vcomp --corner slow,fast,tt_bcs,ff_cold_high``, 2026-12-23, schematic).
  With the slower comparator, func_100u at fast fired groups of three (87.8 uW out) where the same
  sequencer with the present comparator fires pairs, because the fast hold-off of 4.2 us is held
  down by the testmode ceiling at slow, 2.5 V (``signoff sim signoff/bugsip.toml func_100u
  --corner fast``, 2026-12-23, extracted core). The mirrors were taken out again. The offset at
  VREF 0.4 V needs a hold-off whose spread from slow to fast is smaller than 3.8 times, or a
  comparator whose delay does not grow with the cure.

Start-up
--------

- The start-up figure was the last time the bias current was more than 10 % from its own final
  value, so a bias that never started (1.9 fA with the start-up device's gate tied off) still
  printed 152 us. The startup bench now judges the run against a window of 10 to 50 nA in one
  unit, which covers the design's 13 nA (ss, 0 C) and 37 nA (ff, 85 C) with room for mismatch.
  t_start_us is the time until the current is inside the window and stays within 10 % of its
  final value. A run gives no figure if the current ends outside the window, or if BGOOD rises
  before that time, never rises or falls again.
- The figures at typical, slow and fast did not move at 1.5 and 2.5 V, and the row's worst is
  107.8 us at slow (``signoff sim signoff/bugsip.toml startup --corner typ,slow,fast``, with and
  without ``--at vdd=2.5``, 2026-12-23, schematic).
- With the start-up device's gate tied to its source, the core stayed at 1.9 fA (slow) and 14 fA
  (typical), and those runs gave no figure. At fast it started from leakage after 1,667 us at
  1.5 V, which fails the 1 ms row. This slip is now a planted fault of the row.
- At fast and 1.5 V, BGOOD rises only 1.4 us after the bias settles, because its delay runs from
  the end of the start-up kick. The current also dips to about 5 nA after the first kick before it
  settles, while BGOOD stays low.

One-shot
--------

- A single-stage comparator driving an inverter made Ton move from 0.975 us at 2.5 V to 1.02 us at
  1.5 V and left the fast corner 5 % short, because the inverter threshold sat 20 to 36 mV from the
  stage's balance point. A second gain stage now flips at the balance point.
- With about 1.5 uA of tail current the comparator added 37 ns (typical) to 56 ns (slow) after the
  ramp crossed the trip level, and the slow corner reached 1.24 us. We doubled the tail current and
  shortened the timing resistor by 3 %. The margin to 0.8 and 1.2 us is now small at both ends,
  because the rppd and MIM corners alone span 0.82 to 1.20 of typical.
- Ton was 0.797 us at the tt_bcs crossing, and the ton_mismatch row missed at slow with a
  3-sigma top of 1.239 us over 30 samples (``signoff sim signoff/bugsip.toml oneshot --corner
  typ,slow,fast -j 2`` at a9fa177, 2026-12-22, schematic). The rppd and MIM corners are 10 % each
  and move together, so R·C spans 0.81 to 1.21 of typical against the row's 1.5 to 1, and moving
  the centre cannot clear both ends.
- Half of the timing capacitance is now an sg13_hv_svaricap (2.5 pF at 1 V) with its gates on the
  ramp and its well on VSS, so it stays in accumulation, beside 2.5 pF of MIM. Gate oxide and the
  MIM dielectric are separate films, and the kit's statistical model varies them independently as
  well. R·C then spans 0.9 × 0.95 to 1.1 × 1.05 of typical (1.35 to 1). The timing resistor went
  from 532 to 540 um to bring typical back near 1 us.
- A varicap 9.74 um wide, close to the kit's 9.8 um limit, left 2 of 30 typical mismatch samples
  without an operating point. At 8 um it still left one, because the varicap's internal nodes have
  no DC path. The bench now sets rshunt to 1e13 ohm, which leaves Ton unchanged in a typical run and
  lets all 90 samples run.
- The varicap was one sg13_hv_svaricap with Nx=5 and Ny=9, but the kit's model holds Ny only up
  to 1 and scales the well resistance wrongly above it (617 ohm against 11 ohm for the same area).
  We split it into nine cells of Nx=5 and Ny=1 with the same total capacitance (2.49 pF at 1 V).
  Ton moved by under 0.4 ns at every corner and supply, and the 3-sigma range over 30 samples
  narrowed to 0.960 to 1.012 us at typical and 1.084 to 1.165 us at slow, because each cell now
  draws its own mismatch (``signoff sim signoff/bugsip.toml oneshot --corner typ,slow,fast
  --at vdd=1.5,2.5`` and ``--samples 30``, 2026-12-23, schematic). The charge per pulse and the
  idle current did not change.

The figures below come from the schematic at 4e0487c (2026-12-22), from
``signoff sim signoff/bugsip.toml oneshot --corner typ,slow,fast -j 2`` and
``signoff sim benches/crossings.toml oneshot --corner ss_hot_low,ff_hot_low,ff_cold_high,tt_wcs,tt_bcs,sf,fs -j 2``.
Mismatch is the mean plus and minus 3 sigma of 30 samples at the corner's own VOUT.

========  ==========  ==========  =================
Corner    VOUT 1.5 V  VOUT 2.5 V  Mismatch, 3 sigma
========  ==========  ==========  =================
typical   0.988 us    0.989 us    0.960 to 1.017 us
slow      1.127 us    1.125 us    1.085 to 1.171 us
fast      0.859 us    0.865 us    0.845 to 0.885 us
========  ==========  ==========  =================

At the crossings Ton is 0.843 us (tt_bcs) to 1.142 us (tt_wcs). The one-shot draws 0.11 to 0.55 nA
between pulses at the three corners. The converter benches, which also hold the one-shot, ran with the
varicap in CI at e03a482 (2026-12-22, extracted core) and met their rows with no stopped run.

Zero-crossing comparator
------------------------

- A bias resistor from VDD into a diode gave 40 uA at typical, 90 uA at fast and 18 uA at slow,
  because the resistor sees VDD less one gate-source drop. We cut the resistor current by a quarter.
  A supply-independent bias would need a self-biased loop with its own start-up.
- With half of the input device's current copied to the decision node, the delay was 36 to 39 ns.
  A 1:1 copy brought it to 32 ns at typical.
- During Ton the input device is off and its drain falls to 0 V, so after FULL rose the decision
  node stayed high for about 180 ns at slow. Holding the node low until FULL, precharging the drain
  and slowing the reference gate removed it at slow. ZC still stays high for 73 ns (typical) and
  48 ns (fast) after FULL, from the LX step coupling into the shared gate of the input pair. The
  sequencer's blanking was lengthened from 30 to about 80 ns to cover it.
- The zcd_block bench read the trip and delay from the first rise of ZC a fixed time after FULL. At
  ss, 85 C, 1.5 V the recovery pulse began after that time, so the bench printed the recovery (6.99
  mV and -179 ns) as the decision. The deck now writes its vectors, and benches/zcd_block.tcl takes
  the last rise of ZC in each FULL window that no fall follows. It prints no figure and exits with
  an error when there is none. The bench had since moved its wait to 80 ns, which reads the decision
  at every crossing of the drawn ZCD's schematic only because its recovery pulse now starts within
  39 ns of FULL. The supply currents moved into the deck's control block, because a .meas card
  beside it made ngspice run the transient twice in batch mode.

- With mismatch, Ton has a sigma of 9.3 ns at typical. Added to the corner ends (1.197 us slow,
  0.801 us fast) this gives about 1.225 and 0.773 us, outside 0.8 to 1.2 us at both ends.

Power stage and drivers
-----------------------

- A plain transmission gate as the damping switch rose to 330 kohm near VIN 0.75 V at VOUT 1.5 V
  (slow), because both halves see only 0.75 V of gate drive against a body-affected threshold near
  0.9 V. A wider gate brought it to 57 kohm only. We kept the wide gate, and LX still settles there
  through large-signal conduction.
- A damper of 1.95 kohm, sized for 6 to 10 pF on LX, left 0.6 V of ringing at 3 MHz 1 us after the
  rectifier opened. The switch and rectifier drains put about 115 pF on LX, so the ring impedance is
  near 440 ohm. The damper is now 260 ohm of rppd in series with the gate, 0.28 to 0.56 kohm in all.
- Gate-sense feedback taken straight from GP and GN through skewed inverters gave 0.3 to 0.8 ns of
  dead time, and long-channel inverters added a delay that moved 4:1 over the corners. An rppd and
  MIM delay in each sense path now sets the dead time, and moves only with the passive corners.
- After that change the switch-off sense had an even number of inversions, so the rectifier turned
  on with the switch. One inverter restored the polarity.
- The first RC values gave 1.9 ns of dead time at ff, 0 C, 2.5 V. The resistors were lengthened to
  18 and 19.5 kohm, and the slow dead time is now 8.9 ns.

- The drivers bench found its operating point only through ngspice's transient fallback at the
  slow corner. Nodesets of the idle levels (both switches off, damper on) now give a direct
  operating point at all three corners, with the dead times unchanged.

Layout
------

- The extracted dead times were 10.9 ns (on) and 12.4 ns (off) at slow, because 5 to 15 fF of
  drawn wiring loaded the minimum-size sense inverters at 1.5 V ss. The sense chain was made four
  times wider, and the rppd delays were lengthened from 75 and 70 um to 132 and 100 um.
- With the wire loads removed, dead_time_on on the schematic fell to 1.37 ns at fast, because GP's
  slow final rise puts its 90 % point after the sense trip. The longer gp delay gives 2.27 ns on
  the schematic and 3.51 ns extracted.
- Magic extracts one device per finger, 237 MOS devices for the core against 76, and a 6-pulse
  converter run at 10 uW took 1.6 times the schematic's CPU. layout/merge.tcl merges parallel
  fingers and keeps all of Magic's capacitance, which brings the same run to 1.0 times.
- Merging fingers changes PSP's fixed gate resistance, which the kit's cards add once per
  instance, and moved the extracted dead times by up to 0.44 ns at fast. Both ways meet the rows.
- A resistor drawn at the wrong length, a smaller MIM and dummies with only their gate on a signal
  net are all caught by LVS, so none of them can serve as the layout fault. The first fault tied
  every terminal of the ZCD pair's dummies to the decision node, which LVS drops, and zcd_turn_off
  caught it at slow (-4.6 mV) only because its window of -3.4 to +5.7 mV assumed a 1 ohm
  rectifier and the 10 uW slope at VOUT 2.0 V at every corner.
- zcd_turn_off now judges the inductor current when the rectifier's gate rises, as a share of the
  pulse's peak, on one 10 uW pulse run through the sequencer and one-shot schematics and the
  extracted drivers, power stage and ZCD with VIN held at 0.5 V, so its window is the
  specification's -15 to +25 % at every corner. The extracted core gives -0.16 % at typical,
  -2.53 % at slow and +1.60 % at fast, with peaks of 22.1, 25.0 and 19.4 mA (``signoff sim
  signoff/core.toml zcd_block --corner typ,slow,fast``, 2026-12-23, extracted). The dummies on the
  decision node give -9.1, -10.2 and -8.4 %, so that fault is not caught and was removed.
- Extraction gives capacitance only, so a missing strap or a long thin wire moves no figure. Only
  the decision node's capacitance and the coupling from LX to the pair's gate move zcd_turn_off
  much: 150 fF from the decision node to ground gives -19.6 %, and about 45 fF more coupling from
  LX to the gate than the 24 fF drawn lets the pair's recovery outlast the 80 ns blanking, so the
  rectifier turns off at +71 % (merged netlist edited by hand, typical). The drawn attempts at
  such a slip either added too little (a zcb track beside the decision node, 1.5 fF) or broke
  LVS, so the core has no planted layout fault yet.
- The ZCD precharge switch was moved to the XA side after the layout was drawn, so layout/core.py
  follows it and LVS matches again.

Converter
---------

- ngspice found no operating point for the whole converter, although each block alone solved. The
  pulse latch, the one-shot latch and the comparator's hysteresis give the full circuit several
  stable states, and gmin and source stepping both failed.
- We then started every run from an all-zero operating point, with VOUT ramping up in 1 us and a
  bench switch precharging the input capacitor. Runs that start the input at a high voltage
  stalled near VOUT 0.8 V, where the drivers' sense loop switches as the devices leave weak
  inversion. The converter decks now start with uic: VOUT is present from t = 0, the blocks power
  up from 0 V, and the input capacitor starts at its set value by .ic. A first time step of 100 ns
  failed at once from that start, so every deck gives 1 ns.
- With ngspice's default tolerances the runs stopped with "timestep too small". The bias and
  comparator nodes carry nA, so every bench runs with gear integration, reltol 1e-4, abstol 1e-14
  and chgtol 1e-17.
- trtol 40 cut the time points per pulse by half or more, but runs then stopped with "timestep too
  small" every few pulses, after the solver had taken a logic edge in one long step. We kept the
  default trtol. Zero-volt ammeters at the input node made these stops more frequent, and are gone:
  the energy drawn from the input node is the source's energy less the energy that the input
  capacitor gains.
- The 1 nH package leads added about 40 % to the time points of a pulse, mostly from the LX lead
  ringing near 470 MHz against the 115 pF of drain capacitance. The benches model each lead as
  50 mohm only.
- With a 1 us hold-off the comparator, whose delay is near 5 us, was still high after one pulse,
  so the converter fired bursts of three pulses at 1 mW (typical). The hold-off is now 6 us, so it
  outlasts the comparator's delay after one pulse's VIN step. VIN then moved by 11.5 mV at most
  in the eff_1m run at typical, against 20.6 mV with bursts.
- A converter run simulated a fixed time, so fast corners simulated pulses that no figure uses. A
  bench counter now stops each run when the pulse after the last measured one starts.
- The first CI run on a clean clone failed at the slow corner: eff_10u at VOUT 1.5 V fired 22
  pulses in 26 ms and eff_1m 24 pulses in 2 ms, because the slow corner's pulses come less often.
  The runs are now 40 ms and 3 ms long, and the pulse counter still stops them at pulse 26.
- The efficiency script first set its pulse-edge level from the first sample of VOUT, which is
  0 V in a run that starts from uic, so it counted noise as pulses. The level is now half of the
  last sample, and the case is among the script's tests.

- With VIN at or above VOUT the rectifier current did not fall in toff, and the timeout opened
  the rectifier with tens of mA flowing. An input clamp now holds off pulses about 50 mV above
  VREF and bleeds VIN down through about 100 ohm.
- abstol 1e-12 and chgtol 1e-15 with xtrtol 7 stopped the slow-corner wake runs with "timestep too
  small", at 104 us in a rectifier phase and at 480 us between pulses. With abstol 1e-14 and
  chgtol 1e-17 they ran through at every corner.
- At the slow corner with the set point at 1.1 V, each pulse takes about 22 mV from the input
  capacitor and the source gives back 0.19 mV/us, so pulses come about 120 us apart. Ten pulses of
  the short wake case cost 348 CPU-seconds, so the CI case stops when pulse 4 starts (108 s).

Sequencer timers
----------------

The rectifier timeout is a second instance of the one-shot with its rppd resistor five times as
long (2,700 um against Ton's 540 um). DONE starts it and resets it when the pulse ends, so it needs
no bias and T/Ton follows the resistor ratio. The hold-off charges a 0.26 pF MIM from one of the
comparator's own bias units after P falls, and trips through a PB-starved NMOS-input stage, an
NB-starved PMOS-input stage and a plain inverter, so it follows the comparator's bias current and
not the supply. While P is high the unit runs into a diode load, so its drain does not swing when P
falls.

The timer bench (``signoff sim signoff/bugsip.toml timers --corner typ,slow,fast --at
vdd=1.5,2.5`` and ``signoff sim benches/crossings.toml timers --corner
ff_cold_high,ss_hot_low,ff_hot_low,tt_bcs``, 2026-12-23, schematic) gave:

=================  =======  =====  ========  ==============  ===============  ========
Corner, VOUT       Ton, us  T/Ton  T_H, us   S1 margin, mV   Ceiling, us      q, pC
=================  =======  =====  ========  ==============  ===============  ========
typ, 1.5 V         0.987    4.99   9.27      92.2            5.86             0.58
typ, 2.5 V         0.987    5.04   9.32      926             3.29             2.35
slow, 1.5 V        1.127    4.97   15.92     96.0            4.03             0.57
slow, 2.5 V        1.123    5.03   15.99     930             0.53             2.05
fast, 1.5 V        0.859    5.01   4.15      81.0            7.13             0.70
fast, 2.5 V        0.863    5.06   4.18      916             5.32             2.58
ff_cold_high       1.001    5.05   10.46     932             2.53             4.43
ss_hot_low         0.979    4.98   6.73      80.0            8.14             0.59
ff_hot_low         1.007    5.00   5.89      80.3            9.88             0.79
tt_bcs             0.842    5.03   6.51      508             3.11             0.93
=================  =======  =====  ========  ==============  ===============  ========

The S1 margin is T*VOUT/(T + Ton) less the clamp's trip at VREF 1.1 V, with the trip, T and Ton
from the same run. The ceiling is the pulse period at 1 mA forced into VIN at VREF 0.5 V, worked
out from the run's own Ton and VOUT, less the hold-off, Ton and toff. q is the charge the hold-off
draws a pulse. PB moved by at most 0.2 mV when P fell in these runs, which measured the third
pulse.

- A hold-off ended by a plain inverter followed the supply, 12.3 us at typical and 2.5 V against
  10 us at 2.0 V, and burned 39 to 155 pC a pulse in the inverter on its slow ramp. The starved
  stages hold T_H within 1 % from 1.5 to 2.5 V.
- With a minimum NMOS input the trip fell from 0.57 V at slow to 0.40 V at fast, and T_H moved
  5.0 times between them. A 0.5/8 um input brought this to 3.8 times.
- A 0.39 pF C_H (10 us at typical) failed the testmode ceiling at slow and 2.5 V by 2.4 us, so
  C_H is 0.26 pF and the ceiling holds there by 0.53 us. The fast hold-off of 4.2 us is then only
  a little above the old 3.6 us.
- In a chained pulse HOLD reaches only about half the rail before the next pulse clears it, so the
  converter runs take the hold-off's end where HOLD crosses a quarter of the rail.
- With a 0.5 us maximum step, one timer run at typical and 2.5 V ended a rectifier phase 0.47 us
  before the timeout with no edge on TOUT. We did not find the cause. The bench runs at 0.1 us,
  where every run was clean, and with its supply ramped over 20 us, because a 10 us ramp stopped
  the tt_bcs run with every node NaN.
- Converter runs on the new sequencer with the present comparator (``signoff sim
  signoff/bugsip.toml BENCH --corner C``, 2026-12-23, extracted core) fired at most pairs at 1 mW and 100 uW, where CI at e4d4ab9 had
  groups of three at fast: eff_1m 95.23 % and 4.34 mV at typical, 95.14 % and 6.21 mV at fast
  (was 11.1 mV), func_100u 92.0 uW at fast (was 86.6 uW). func_8u at typical still fires groups
  of three (four before), because at 8 and 10 uW one pulse's VIN step (about 2.3 mV) is below the
  comparator's hysteresis (2.9 to 3.4 mV), and the fall delay after a pair there (24 us at
  typical) is above any hold-off the testmode ceiling allows.

Input clamp
-----------

- The first clamp skewed its pairs 4:1 (NMOS 12 and 48 um2, PMOS 8 and 32 um2, mirrors of
  10 um2) and met its rows at the three corners, but at slow its trip sat 43.4 mV above VREF 1.1 V.
  Over 30 mismatch samples at slow the trip spread to 31.9 to 54.1 mV (3 sigma, sigma 3.7 mV), so
  clamp_band_high_mismatch missed, and VREF 0.4 V reached 40.9 mV. Typical held at 43.3 mV. The
  mirrors set most of the spread, because at 12.5 nA they and the pairs are near weak inversion
  and their offsets reach the input almost one to one.
- The pairs are now skewed 5:1 with 32 and 160 um2 per side, and every mirror is 2u/20u
  (40 um2). This raised the trip by 7 to 13 mV and cut its sigma to 1.0 to 2.1 mV. A ratio of 6
  would have pushed the first pulse after the bleeder in wake_short over 60 mA at slow with the
  one-shot of that commit (Ton near 1.2 us at slow). The tail
  currents are unchanged, so the idle power did not move.
- About one sample in 30 stopped with "timestep too small" at the bias core's resistor node,
  either during the bias start or as the clamp flipped. The clamp bench now sets cshunt to
  0.1 fF, as the converter fixture does, and none of the 150 sample runs below stopped.

The figures below come from the schematic (``signoff sim``, one ngspice thread per run, two runs at
a time) on 2026-12-22, with the circuit of commit 1d3a50e. The mismatch ranges are the mean plus
and minus 3 sigma of 30 samples.

===========================  =====================  =========================  ============
Figure                       Typical                Slow                       Fast
===========================  =====================  =========================  ============
trip_mv_vref04               63.1                   60.7                       73.2
trip_mv_vref11               60.8                   52.9                       71.2
s1_margin_mv_vref04          1150                   749                        1543
s1_margin_mv_vref11          452                    56.8                       845
trip_mv_vref04, 3 sigma      59.4 to 66.0           55.6 to 65.3               69.9 to 75.9
trip_mv_vref11, 3 sigma      57.0 to 63.8           46.4 to 58.9               67.8 to 74.0
s1_margin_mv_vref04, 3 sig.  1147 to 1154           744 to 754                 1540 to 1546
s1_margin_mv_vref11, 3 sig.  449 to 456             50.8 to 63.3               842 to 848
===========================  =====================  =========================  ============

The limits are at least 40 mV for the trip and at least 0 for the margin. The runs were::

   signoff sim signoff/bugsip.toml clamp --corner typ,slow,fast -j 2 --out build/clamp/locked
   signoff sim signoff/bugsip.toml clamp --corner slow --samples 30 -j 2 --out build/clamp/mm_slow
   signoff sim signoff/bugsip.toml clamp --corner typ --samples 30 -j 2 --out build/clamp/mm_typ
   signoff sim benches/crossings.toml clamp --corner ss_hot_low,ff_hot_low,ff_cold_high,tt_wcs,tt_bcs,sf,fs -j 2 --out build/clamp/cross
   signoff sim signoff/bugsip.toml idle --corner typ --schematic --out build/clamp/idle
   signoff sim signoff/bugsip.toml wake_short --corner slow --schematic --out build/clamp/wake

The crossings ran once each, without mismatch:

=========================  ==========  ==========  ============  ======  ======  ======  ======
Figure                     ss_hot_low  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs  sf      fs
=========================  ==========  ==========  ============  ======  ======  ======  ======
trip_mv_vref04             76.3        73.8        56.7          63.0    63.4    63.4    62.8
trip_mv_vref11             69.3        69.7        54.5          60.9    60.8    60.7    60.8
s1_margin_mv_vref04        733         736         1559          1150    1150    1150    1150
s1_margin_mv_vref11        40.3        39.9        862           452     452     452     452
i_bleed_ma                 12.9        14.6        16.6          14.8    17.4    15.9    16.1
=========================  ==========  ==========  ============  ======  ======  ======  ======

The hot crossings at VOUT 1.5 V leave the least S1 margin (39.9 mV), and the cold one at
VOUT 2.5 V the least band margin (14.5 mV). Mismatch was not run at the crossings.

The idle and wake runs used the schematic core, because the extracted netlists were not built for
them. Before and after the change the idle power at typical was 410.3 and 409.9 nW against
600 nW, and wake_short at slow settled in 78.0 and 77.4 us with at most 59.35 and 59.64 mA against
60 mA and no pulse above 5*VOUT/(5 + Ton). The wake peak follows VIN at the first pulse
(52.7 mA/V at slow), so it has 0.36 mA left, and a clamp sample 3 sigma high would use most of it.
No converter bench was run with mismatch in the clamp.

Run cost
--------

We measured the time points of each phase of a pulse from the written vectors of hand runs of
eff_1m and eff_10u at typical (2026-12-22, schematic). Most points go to chains of small gates
switching in 50 to 200 ps, each edge costing 20 to 40 points: about 800 at the end of Ton (DONE
through the sequencer and both driver chains to GP, with the two dead-time delays), 500 at the ZCD
decision, 200 at the start of a pulse and 170 just before it. Rest between pulses costs little.

- The pulse counter's XSPICE parts make ngspice cut trtol to 1 for the whole circuit. xtrtol 7
  restores the default and halved the points a pulse in single runs at typical, with the same
  figures. In a CI run on a clean clone (2026-12-22) with xtrtol 7, eff_10u at the slow corner then
  stopped at a comparator flip at 18.99 ms, and under a full machine the other converter runs took
  84,574 to 110,015 points and 990 to 1,170 s each. The converter runs keep trtol at 1, and the
  wake runs, which ran through at every corner with it, keep xtrtol 7.
- The ZCD's precharge node floated while its switch was open in toff, and the LX edge kicked it
  from -1.6 to +2.6 V every pulse. With trtol at 7 the 10 uW runs then stopped with "timestep too
  small" as the VIN comparator flipped (t = 257 us at typical), and no smaller step recovered them.
  The switch now sits on the XA side, so the source holds the node at VDD while the switch is open.
  The zcd_block bench at typical gave the same trip (3.45 mV) and loop delay (33.8 ns) before and
  after.
- abstol 1e-12 halved the points again, but runs then stopped during the uic start (t = 2.5 us at
  1 mW) or at a comparator flip, because the bias and comparators carry a few nA and their
  hysteresis branch 0.5 nA. abstol stays at 1e-14.
- Runs that stopped at a comparator flip often went on once ngspice's cshunt put 0.1 fF on every
  circuit node, so the fixture sets it.
- chgtol 1e-15 cut the points a pulse from about 3,500 to 2,100 in single runs at typical, with the
  same figures (eff_1m 95.14 % and 11.5 mV, 52,511 points in 394 s). With the input clamp and the
  lengthened comparator pairs in place, the same options stopped eff_10u at typical (1.73 ms) and
  eff_1m at the slow corner (445 us), so chgtol stays at 1e-17.
- The same comparator flip in a run of the full converter at 10 uW stopped in the same place with
  itl4 at 100 as with its default of 10, so the stop does not come from the Newton iteration limit.
  The comparator and its bias alone, driven the same way, ran through. With trapezoidal or
  first-order integration in place of gear, the same run stopped earlier, 4 us into the start.
- Trapezoidal integration at trtol 1 took about 4,700 points a pulse in an 8-pulse run at 1 mW
  against about 6,000 with gear, a gain too small to pay for its ringing risk.
- Longer maximum steps (1 us at 1 mW, 5 us at 10 uW), reltol 2e-4 and a larger trtol each cut the
  points further, but every one of them stopped some run during the uic start or at a comparator
  flip. Starting from a stored idle state by .ic (it stopped at t = 10 as), from an operating point
  with the same state as nodesets (no convergence), with ngspice's ramptime, or by loosening the
  options after a tight start (ngspice kept the first options after resume) did not remove the
  start as the weak point.
- A zcd sample took 6,649 points and 68 s with a 0.2 us maximum step, against 23,108 points and
  177 s with 50 ns, and the same figures (3.04 against 2.96 % of peak). With chgtol back at 1e-17
  the sample keeps its 50 ns step.
- We split the loosened options one by one on a 4-pulse copy of eff_10u at the slow corner and
  VOUT 1.5 V, with the extracted core and KLU (hand runs, 2026-12-22). The tight options took
  28,564 points and 158 s. reltol 1e-3 alone took 15,902 points, chgtol 1e-15 alone 17,326 and
  xtrtol 7 alone 17,361, and each ran through. Every pair with reltol 1e-3 stopped between 425 and
  434 us, at the comparator's first flip or at the one-shot's trip, with "timestep too small" and no
  trouble node, so the truncation-error estimate and not Newton drove the step to 1.25e-18 s.
- chgtol 1e-15 with xtrtol 7 ran through in 13,049 points, but its first pulse lasted 3.5 us
  against 1.77 us and the next came 2.23 ms later against 1.16 ms. With xtrtol 20 or 70 it took
  under 4,000 points, but the comparator fired every 11 us until VIN fell to 0.487 V, or in pairs.
  A charge tolerance of 1e-15 C is 0.2 V on the comparator's 5 fF nodes, which carry nA. The fast
  edges set the number of points and the nA nodes set the accuracy, and ngspice's tolerances are
  the same for both, so the solver options alone cannot bring a converter run to 3 minutes.
- ngspice's KLU solver took 29,841 points and 142 s for the same 4-pulse run that its default
  sparse solver ran in 29,849 points and 165 s. A full eff_10u run at the slow corner with KLU
  (``signoff sim signoff/bugsip.toml eff_10u --corner slow``, 2026-12-22, extracted core) gave
  211,965 and 205,410 points against 211,983 in CI, with the same figures (90.05 % and 3.15 mV at
  VOUT 1.5 V, 89.87 % at 2.0 V), so the fixture now sets it. In CI at e03a482 (2026-12-22) a
  converter run then took 159,287 to 206,646 points and 885 to 1,143 s, against 158,583 to
  211,983 points and 19 to 27 minutes at 8c4dba5, and make test 369 CPU-minutes against 459.
- reltol 1e-3 alone in the fixture, on e03a482 with the one-shot's varicap (``signoff sim
  signoff/bugsip.toml eff_10u`` and ``eff_1m`` at typ, slow and fast, 2026-12-22, extracted
  core), gave the CI figures to within 0.01 point and 0.01 mV (eff_10u 87.71, 89.81 and 80.45 %,
  eff_1m 94.56 and 95.17 % at slow and fast, vin_reg_1m 9.66 and 11.07 mV) in 73,905 to 109,066
  points and 406 to 591 s, about half of CI's. eff_1m at typical stopped 3.7 us into the uic start
  with "timestep too small" at the substrate diode of the one-shot's varicap, so the fixture keeps
  reltol 1e-4 until that start is made robust.

The pulse counter is now a control-language loop (benches/pulse_stop.spice) that pauses at each
edge of P, so the runs have no XSPICE part and trtol is back at its default of 7. The notes below
come from hand runs on the working tree after the varicap split (2026-12-23, extracted core,
``signoff sim`` and ``signoff run signoff/bugsip.toml -j 7`` on a machine loaded beyond its 8 cores,
so the CPU times read high).

- With trtol 7, eff_10u at typical, slow and fast at VOUT 2.0 V took 106,617, 115,795 and 93,810
  points against 159,287 to 206,646 for the converter runs of CI at trtol 1, and gave the CI figures
  to the printed digit (87.71, 89.81 and 80.45 %). eff_1m took 83,125 to 106,964 points at its five
  runs and func_100u 84,822 to 109,690. A zcd sample took about 12,200 points against 23,100.
- eff_10u at the slow corner and VOUT 1.5 V stopped at 6.647 ms with trouble at node vin_c, 1.3 us
  before the VIN comparator's output fell after a pulse, while its starved inverters regenerate,
  and one zcd sample in 30 stopped 3.4 us into the uic start. A copy that saved every node stopped
  at the same phase of a later pulse (8.718 ms), and with the sparse solver in place of KLU the run
  passed 6.647 ms but stopped in the same way at 10.79 ms. We did not find the cause in the circuit.
- Restarting an aborted run from t = 0 with trtol 1 in the same deck ran the slow case through in
  206,328 points, but signoff voids every run whose log holds an ngspice error, so the restart does
  not help and was taken out. The fixture sets trtol 3, between the robust 1 and the fast 7.
- 1 pF on each of the bias lines PB and NB, or an ideal resistor in place of the bias core's rhigh,
  did not cure the same stop in the offset bench, where the trouble node is the bias core's node X
  as the comparator flips on its slow ramp: 3 and 11 of 90 samples stopped against 6 of 90
  (``signoff sim`` of vcomp_offset with 30 samples at VREF 0.4, 0.7 and 1.1 V, 2026-12-23).
- reltol 1e-3 stopped 8 of 9 short runs (4 pulses at 1 mW, 8 pulses at 10 uW, typical and slow)
  in the uic start or at the first pulse's edges, with vntol 1e-5 or 1e-4, abstol 1e-13, rshunt
  1e13, a 10 mohm series resistance in the input capacitor or the sparse solver as well. itl4 50
  let one of three through. trtol 1000 stopped all three as early as 0.23 us, so Newton and not the
  truncation error drives the step down. The trouble node was one of the inductor's terminals
  (vin_c or il_b) or the varicap's substrate diode in every stop.
- Contrary to the note above, an option set while a run that ``run`` started is paused does apply
  when it resumes (a diode rectifier took 54 points at reltol 1e-2 for the second half against 281
  at 1e-6). A tight start followed by reltol 1e-3 from the first pulse on stopped 6 of 6 runs at
  the next pulses, so the start is not the only weak point.
- A run at reltol 1e-3 that paused at every edge of P stopped 1 us after its first pulse began, where
  the same run without pauses ran through. Pauses change the step sequence, so the loop pauses only
  at the two edges of each pulse.
- A maximum step of 5 us or 10 us in place of 1 us for the 10 uW decks stopped 8-pulse copies at
  the slow corner (3.53 ms and 0.419 ms), so eff_10u and func_8u keep 1 us.
- A zcd sample with a 0.2 us maximum step took 12,035 points against 12,246 with 50 ns and the same
  figures, because its points sit in the edges. The zcd deck keeps 50 ns.
- A leaner sequencer was tried in a copy of the tree and not built in. The delays took their
  active-low charge input directly, so the hold-off ran from P and the blanking and timeout shared
  one DONE inverter. P came from QB through one inverter and the latch nodes drove the damper's
  buffers. One doubled inverter drove PON and the ZCD's FULL, an AOI21 ended the rectifier phase,
  and NON became NOR2(QB, DONE). The sequencer's swinging nodes fell from 21, 12 and 28 to 16, 7
  and 19 at P rise, DONE rise and P fall, and a converter run took 5 to 7 % fewer points. The
  efficiency moved by at most 0.007 point and p_ctrl did not change (``signoff sim`` of eff_10u
  and eff_1m at three corners, func_8u, idle, wake_short and zcd nominal, trtol 7, 2026-12-23).
  A first version with a minimum PON inverter delayed the rectifier's turn-off by 0.24 ns and cost
  up to 0.08 point at 8 to 10 uW, so the shared inverter is doubled. The zcd_current samples, the
  full wake runs and the option check were not run on it.
- The leaner sequencer is now built in, with the timers of the next section. The blanking delay
  takes DONE's inverse directly, P comes from the latch through one inverter, the latch nodes drive
  the damping buffers, one doubled inverter drives PON and the ZCD's FULL, an AOI21 of ZC and
  blanking or the timeout ends the rectifier phase, and NON = NOR2(QB, DONE). The idle power was
  409.9 nW before and after (``signoff sim signoff/bugsip.toml idle``, 2026-12-23).

We then found why the looser runs stop (hand runs with ngspice's ``set ngdebug``, 2026-12-23). In
every stop we looked at, the solution itself had become NaN: a 4-pulse eff_1m run at typical with
reltol 1e-3 (3.538 us, extracted core), eff_10u at the slow corner with trtol 7, and the vcomp_offset
sample of CI at e4d4ab9 that stopped at 24.94 ms (typ, VREF 0.4 V, sample 2) all print "node ... is
nan" for the node that the stop names, and that node is simply the first one in the matrix. The
trouble node of the earlier notes (vin_c, il_b, the varicap's diode, the bias core's X) therefore
says nothing about the cause.

- In the offset sample the step had doubled five times in a row to 2.3 us while the comparator's
  second stage had already begun to regenerate. Newton failed on the next step and every later
  attempt, down to 6e-17 s, was NaN.
- A failed Newton iteration leaves its last iterate in the solution vector. The kit's PSP, varicap
  and resistor models are compiled Verilog-A (OSDI), and ngspice evaluates them at that vector on
  the next attempt, where its own SPICE devices start from a prediction made from the accepted
  points. None of the kit's Verilog-A models limits its junction or gate voltages. One diverged
  iteration is therefore enough, and a shorter step cannot recover the run.
- Any change that moves the step sequence moves the stop. The same eff_1m case ran through with
  cshunt 1e-15, gmin 1e-10, rshunt 1e9, a 50 ns maximum step, trtol 1 or the sparse solver, and
  stopped with itl4 40. The six offset samples that stopped in CI all ran through once the bench
  put 0.1 fF on every node (cshunt 1e-16, as the converter fixture does), but the full 90 samples
  then lost 11 others, and a 10 us maximum step in place of 50 us lost 6 (``signoff sim
  signoff/bugsip.toml vcomp_offset --corner typ --samples 30``, 2026-12-23). Both were taken out.

The stops are therefore a matter of chance per run, and their rate rises with the step. No solver
option removes the mechanism, so a looser option can only be adopted on the evidence of many runs,
and the converter runs keep reltol 1e-4 and trtol 3.

In CI on 2026-12-23, with the new sequencer, the timeout one-shot and the zcd runs stopped after
their second pulse, a converter run took 105,364 to 144,857 points and 623 to 853 s, a zcd sample
about 11,500 points and up to 95 s (16,000 points and 159 s before), and ``make test`` 273
CPU-minutes in 36 minutes on 8 cores. The timer bench added six block runs, and the timeout
one-shot about 40 devices to every converter run.

We then looked at where the looser options stop, on 14 six-pulse copies of the CI converter runs
(eff_10u, eff_1m, func_100u, func_8u at every corner and supply of CI, reltol 1e-3, trtol 3,
hand runs, 2026-12-23, extracted core). Seven of the 14 stopped, and every stop came as a
comparator or timer tripped on a slow ramp: the bias core's BGOOD trigger in the uic start, the
VIN comparator rising and falling, the one-shot's comparator at the end of Ton and the hold-off's
starved stage. With a capacitor in place of the one-shot's varicap, seven of 14 stopped as well,
so the varicap is not the cause. Held at fixed voltages in an operating point, the kit's MOS,
resistor and varicap models return a finite current up to about 30 kV between terminals and fail
beyond, so a stop needs a Newton iterate tens of kilovolts out. Such an iterate comes from a step
that crosses a high-gain node's trip: the node's only conductance is its capacitance over the
step, and without voltage limiting in the models one Newton update throws it far out.

- The fast logic cascades, where most points lie, start only once such a trip has happened. The
  pulse stop now pauses at each cascade's first logic edge (the sequencer's SET, the one-shot's
  SET, ZC), runs it at looser options for 15, 22 and 12 ns, and runs everything else at
  reltol 1e-4 and trtol 3. No window opens while BGOOD is low. The 14 six-pulse copies ran through
  with windows at reltol 1e-3 and trtol 7 opened by P itself, with the windows above at the same
  options, and with them at reltol 3e-3, which the fixture now sets (42 runs, none stopped).
- ngspice reads a comparison inside ``let`` as an output redirection (``let a = b > c`` writes a
  file named c), so the control code compares with gt, lt and ge. A vector substituted with ``$&``
  keeps six digits, so a window's end is checked to 1e-5 of the time, and the first pause comes
  after the first point, because a vector of one point cannot be indexed. ``option maxstep`` is
  taken without a message and has no effect, so the maximum step cannot change within a run.
- Full runs with the windows at reltol 1e-3 (``signoff sim signoff/bugsip.toml`` of eff_1m,
  eff_10u and func_100u at every corner and supply of CI, 2026-12-23, extracted core) gave the CI
  figures of 6fd0060 to 0.004 point, 0.0004 mV and 0.01 % of the pulse rate, both read by the same
  script, in 0.51 to 0.65 of the points at 1 mW and 100 uW and 0.55 to 0.76 at 10 uW, where the
  1 us maximum step between pulses keeps about 1,000 points a pulse. At reltol 3e-3, eff_1m at
  typical and eff_10u at slow and 1.5 V moved by -0.008 and -0.014 point and 0.00001 mV, in 14 %
  fewer points than at 1e-3, and func_8u at typical by -0.022 point.
- A pulse's points at 1 mW and typical (six-pulse copy with every node saved) fell from 4,798 to
  2,722: the three cascades take about 1,250, the hold-off's end and the VIN comparator's fall
  about 440, its rise about 200, and the ramps and rest the remainder.
- The figures of the CI runs of 6fd0060 did not move by more than 0.03 point or 0.3 mV when read
  over pulses 3 to 23 instead of 5 to 25 (the largest, vin_err_mv of eff_1m at slow and 1.5 V,
  9.65 against 9.92 mV), so the runs now stop as pulse 24 starts.

The zcd and block benches were cut by bench changes only (hand runs and ``signoff sim``,
2026-12-23; zcd on the extracted core, clamp and timers on the schematic).

- About 27 % of a zcd sample's points went to the start until BGOOD rose at 3.4 us, mostly to the
  uic step and to flips of both comparators and the hold-off during the bias's own start-up kick,
  and about a quarter to each of its two pulses. The first pulse's figure was within 0.08 % of the
  peak of the second's over 30 samples and three corners, and its loop delay within 0.001 ns, so
  the bench now measures the first pulse and ends at its turn-off.
- A conductance of 1 mS from PB to VSS, fading to zero over the first 100 ns, now starts the bias
  of the zcd run in place of its own kick, and the first pulse fires 0.6 to 1.6 us in. The figure
  does not depend on how the bias starts, because the one-shot and the ZCD bias themselves. The
  start-up row keeps the bias's own kick. Starting VOUT or the set point at their sources' values,
  or internal nodes at stored idle values, stopped runs in their first time step (9 of 90 seeds
  for VOUT), so the start stays a weak point that any change must check over many seeds.
- A zcd sample took 5,171 to 5,207 points against 11,446 to 11,591, and 31 to 33 s against 71 s
  when run side by side. All 30 samples ran through, and the row gave -10.58 to +11.94 % at
  3 sigma against -10.66 to +11.95 %, with no sample moving by more than 0.063 % of the peak or
  0.0003 ns (``signoff sim signoff/bugsip.toml zcd --corner typ --samples 30 -j 2``). With the
  loose windows as well, the nominal typical run took 4,660 points with the same figures.
- The clamp bench ran three transients with their own starts, and the one-shot replicas fired in
  each. It now runs one 3.64 ms transient with a 1 us step, in which the set point steps from 0.4
  to 1.1 V between two ramps, and the bleeder is read at the end through a conductance that with
  RIN gives 10 ohm. The slope stays at 67 uV/us, because the comparator's delay is about 18 us and
  twice the slope raised the trip by 1.2 mV and the hysteresis by 2.4 mV. A run took 7,790 to
  8,064 points and about 21 s against 22,453 to 23,063 points and 51 to 55 s, and no figure moved
  by more than 0.1 mV (0.5 % for the supply current) at three corners and over 30 samples.
- The timer bench now ends its pulse train after two pulses, by taking VIN 300 mV lower as the
  second starts, begins the pulses at 60 us and reads the clamp trip in a second run with a 1 us
  step. A run took 10,343 to 12,149 points against 25,004 to 30,402, and 44 to 64 % of the CPU in
  paired runs. Because the comparator now falls during the measured pulse, Ton reads up to 0.19 %
  longer, the S1 margin up to 0.6 mV lower, and pb_dip_mv 0.09 to 0.56 mV against 0.009 to
  0.20 mV, so that figure no longer isolates P's own kick on PB. An operating point at the full
  supply found no solution at typical and 1.5 V, and a uic start lost three of four runs, so the
  second run keeps the 20 us supply ramp.
- wake_short at slow with the loose windows settled in 76.21 us with at most 56.28 mA, as before,
  in 2,470 points a pulse against 4,462. Its pulse count reads 4 against 3, because the run now
  ends 15 ns after the fourth pulse starts and not as it starts.

Option check
------------

``make options`` runs the converter's sensitive figures under the reference options (trtol 1, the
old fixture's line) and under the adopted ones, on the same circuit, and prints them side by side.
Its run on the working tree with the split varicap and trtol 3 (``make options JOBS=6``,
2026-12-23, extracted core, 80 minutes on 8 cores, 371 CPU-minutes) put all 49 figures inside
their tolerances. The report's header shows the fixture's line as it was when the target started,
before trtol 3 was set, but every adopted run's deck holds trtol 3.

==================================  ==============  ===================  ===========
Figure                              Tolerance       Largest difference   Runs
==================================  ==============  ===================  ===========
eff_pct, eff_10u and eff_1m         0.1 point       0.002 point          3 corners
vin_err_mv, eff_10u and eff_1m      0.5 mV          0.002 mV             3 corners
pulse_rate_khz                      1 %             0.015 %              3 corners
il_off_pct, zcd                     0.5 of peak     0.010                nominal, samples 16, 27
loop_delay_ns, zcd                  2 ns            0.0001 ns            nominal, samples 16, 27
il_max_ma, wake_short               0.5 mA          0.005 mA             slow
ton_us, oneshot                     1 %             0.000 %              3 corners, 1.5 and 2.5 V
delay of the VIN comparator         0.3 us          0 us                 3 corners, 3 levels
==================================  ==============  ===================  ===========

The efficiency runs are at VOUT 2.0 V at every corner. trtol 3 took 112,930 to 147,223 points
against 162,786 to 202,783 for the reference, 0.69 to 0.73 of them, and a zcd sample about
16,300 against 23,300.

Budget
------

Every run that ``make test`` makes, from the CI run of 2e541b3 (2026-12-23, clean clone, 31 minutes
on 8 cores with nothing else running). Minutes are each run's own wall time summed, with eight
runs sharing the machine's cores. The machine ran a fixed six-pulse deck in 308 s of CPU right
after this run against 184 s earlier the same day, so the points are the figure to compare with
other machines.

===========================================  ======  ===========  ==========================
Runs                                         Count   Minutes      Each
===========================================  ======  ===========  ==========================
eff_10u (3 corners at own VOUT, 2 at 2.0 V)  5       57.3         56,871 to 94,770 points
eff_1m (3 corners at own VOUT, 2 at 2.0 V)   5       47.4         46,044 to 68,135 points
func_100u (3 corners)                        3       29.4         48,902 to 75,763 points
func_8u (typical)                            1       10.7         62,597 points
wake_short (slow, 4 pulses)                  1       2.4          11,591 points
zcd (30 samples)                             30      25.8         about 4,650 points
clamp (3 corners, 30 samples)                33      14.9         about 8,000 points
timers (3 corners, 2 supplies)               6       7.5          about 11,000 points
drivers, oneshot, vcomp_offset, idle,        178     23.4
startup, fault reruns, core benches
layout, extraction, DRC, LVS, deck loads             about 5      rest of the 224
Reserved: the model's 10 uW transistor run   1       8            one eff_10u run
Reserved: 3 testmode runs, 4 pulses at 1 mA  3       20           2 MHz tester clock
===========================================  ======  ===========  ==========================

The runs add up to about 219 minutes and ``make test`` to 224 CPU-minutes. With the reserved
lines the table stands near 250 CPU-minutes on this machine against the 100 it must fit, and the
converter runs at 6 to 15 minutes each against 3. The pending list records both.
