# Bugsip

Bugsip is the controller of a boost converter for an RF-harvesting sensor node, a macro on IHP
SG13G2 built from sg13_hv devices. It holds the rectifier output VIN at a set point VREF of 0.4 to
1.1 V and moves 8 uW to 1 mW through an external 22 uH inductor into a storage node VOUT of 1.5 to
2.5 V, which also supplies the macro. The converter runs in discontinuous mode. A continuous-time
comparator fires fixed-on-time pulses while VIN is above the set point, and a zero-crossing
comparator ends each rectifier phase.

Between pulses only a 20 nA peaking bias source, the VIN comparator and the input clamp draw
current. The one-shot and the zero-crossing comparator are switched on for the 1 to 4 us of each
pulse. With no pulses the controller draws 410 nW at typical with VIN at 0.4 V, 100 mV under a
0.5 V set point. It draws more with VIN at the set point, as in regulation, and most at the higher
set points (Results). The input clamp holds off pulses while VIN is about 60 mV above the set point
and bleeds VIN down, so no pulse starts where VIN is so close to VOUT that the rectifier current
would not fall before the timeout of about five times Ton.

```
              VIN ──┬──────────────── L 22 uH ──────────┬── LX
                    │                                    │
   VREF ──► vcomp ──► seq ──► drivers ──► power ─────────┤  NMOS switch to PGND
              ▲        │ ▲  ▲                            │  PMOS rectifier to VOUT
            bias       │ │  └─── zcd ◄── LX, VOUT ───────┤  damping switch to VIN
          (BGOOD)      │ └────── oneshot (Ton)           │
                       ├──◄ clamp ◄── VIN, VREF (bleeds VIN to PGND)
                       └──► lshift ──► test logic (VDDT) ┘
```

## Blocks

| Block | File | Function |
|---|---|---|
| bias | ip/bias.spice | Self-biased peaking current source with start-up and a bias-good output |
| vcomp | ip/vcomp.spice | VIN against VREF, complementary input pairs, continuous time |
| clamp | ip/clamp.spice | Second VIN comparator skewed 53 to 73 mV above VREF, with a current-limited bleeder from VIN to PGND |
| oneshot | ip/oneshot.spice | Ton of about 1 us from an rppd resistor into a MIM capacitor and a gate-oxide varicap in parallel, biased only while timing; a second instance with five times the resistor is the rectifier timeout |
| seq | ip/seq.spice | Level trigger with a hold-off timed by a comparator bias unit (4.2 to 16 us over the corners), pulse latch, 80 ns ZCD blanking, end of the rectifier phase on the ZCD or the timeout, bias-good reset |
| drivers | ip/drivers.spice | Tapered gate drivers with break-before-make |
| power | ip/power.spice | NMOS switch, PMOS rectifier and LX-to-VIN damping switch |
| zcd | ip/zcd.spice | LX against VOUT during the rectifier phase, biased only during the pulse |
| lshift | ip/lshift.spice | Pulse from the VOUT domain to the tester supply VDDT |
| bugsip | ip/bugsip.spice | Top level that wires the blocks |

## Pins

| Pin | Type | Description |
|---|---|---|
| VOUT | power | Storage node, macro supply and rectifier output, 1.5 to 2.5 V |
| VSS | ground | Quiet ground of the control |
| PGND | ground | Source of the NMOS switch, joined to VSS off chip |
| LX | inout | Switching node, to the inductor |
| VIN | input | Sense of the input capacitor, 0.4 to 1.1 V |
| VREF | input | Set point, 0.4 to 1.1 V |
| VDDT | power | Tester supply of the test logic, 1.2 V, 0 V in the field |
| TEST | input | High selects test mode |
| TCK | input | Tester clock |
| TDO | output | Pulse count, serial |

The test logic behind TEST, TCK and TDO is not built yet. These pins are not connected inside the
macro in this version.

## Results

The figures come from `signoff run` in CI on a clean clone of commit f7d109c (2026-12-24, `.ci/run`,
24 minutes on 8 cores, `make test` 174 CPU-minutes). The CI runs of 2e541b3 and 9df7e06
(2026-12-23) gave the same figures and points. The converter benches simulate the extracted
core (power stage, drivers and ZCD, from Magic with parallel fingers merged) together with the other
blocks as schematic, which signoff lists as "on the schematic" because not every block is drawn. The
dead-time rows run the extracted drivers into the extracted power stage alone. Every other row is
schematic. No figure comes from the model, which does not exist yet. Typical is tt, 27 C, VOUT 2.0 V.
Slow is ss, 0 C, VOUT 1.5 V, wcs passives, and fast is ff, 85 C, VOUT 2.5 V, bcs passives. The
efficiency rows run at VOUT 2.0 V at every corner (eff_10u_typ and eff_1m_typ hold the typical
corner, eff_10u and eff_1m the slow and fast ones), and the regulation rows at the corner's own VOUT.

| Row | Limit | Typical | Slow | Fast | View | Status |
|---|---|---|---|---|---|---|
| eff_10u_typ and eff_10u, efficiency at 10 uW | at least 55 % | 88.4 % | 90.2 % | 81.5 % | extracted core | met |
| eff_1m_typ and eff_1m, efficiency at 1 mW | at least 80 % | 95.2 % | 94.6 % | 95.3 % | extracted core | met |
| eff_10u_stretch | at least 70 %, typical | 88.4 % | | | extracted core | met |
| p_ctrl, controller power with no pulses, VIN 0.4 V, 100 mV under a 0.5 V set point | at most 600 nW, typical | 410 nW | | | extracted core | met |
| vin_reg_10u, VIN from the set point | at most 40 mV | 4.8 mV | 2.6 mV | 3.6 mV | extracted core | met |
| vin_reg_1m | at most 40 mV | 4.3 mV | 9.9 mV | 6.2 mV | extracted core | met |
| zcd_current, current at rectifier turn-off, 30 samples | -15 to +25 %, 3 sigma | -10.6 to +11.9 % | | | extracted core | met |
| bias_startup, at VOUT 1.5 V | at most 1000 us | 84 us | 108 us | 61 us | schematic | met |
| function_typ, net power out at 8 uW in | at least 4.4 uW | 6.6 uW | | | extracted core | met |
| function, net power out at 100 uW in | at least 55 uW | 94.1 uW | 92.8 uW | 92.1 uW | extracted core | met |
| model_agreement | at most 3 points | | | | | model not built |
| testmode, logic_bench, logic_reset, flow rows | | | | | | test logic not built |

With VIN 2 mV under the set point, as in regulation, runs of the idle deck by hand on commit
aa73437 at typical drew 464 nW at a 0.5 V set point and 497 nW at 1.0 and 1.1 V (2026-12-24,
extracted core, not part of CI). These are the figures to budget for the controller in regulation.

Rows of the project's own configuration:

| Row | Limit | Typical | Slow | Fast | View | Status |
|---|---|---|---|---|---|---|
| ton, one-shot on-time at VOUT 1.5 and 2.5 V | 0.8 to 1.2 us | 0.987 to 0.989 us | 1.125 to 1.127 us | 0.859 to 0.864 us | schematic | met |
| ton_mismatch, 30 samples, 3 sigma | 0.8 to 1.2 us | 0.960 to 1.012 us | | | schematic | met |
| dead_time_on / dead_time_off | 2 to 10 ns | 4.80 / 4.87 ns | 8.58 / 9.08 ns | 3.51 / 3.19 ns | extracted | met |
| dead time mismatch, 30 samples, 3 sigma (on / off) | 2 to 10 ns | 4.70 to 4.92 / 4.74 to 4.99 ns | | | extracted | met |
| lx_damping_10u / lx_damping_1m, LX to VIN 1 us after turn-off | at most 50 mV | under 0.01 mV | under 0.01 mV | under 0.01 mV | extracted core | met |
| vin_reg_10u_offset / vin_reg_1m_offset | at most 32.8 mV | 4.8 / 4.3 mV | 2.6 / 9.9 mV | 3.6 / 6.2 mV | extracted core | met |
| vcomp_offset, 30 samples at VREF 0.4, 0.7 and 1.1 V | +-7.2 mV, 3 sigma | | | | schematic | not measured: 6 of 90 runs stop, and VREF 0.4 V misses (third attempt in the design notes) |
| clamp trip above VREF (0.4 / 1.1 V) | at least 40 mV | 63.1 / 60.8 mV | 60.7 / 52.9 mV | 73.2 / 71.2 mV | schematic | met |
| clamp trip below T*VOUT/(T + Ton) (0.4 / 1.1 V) | at least 0 | 1205 / 507 mV | 788 / 96.1 mV | 1613 / 915 mV | schematic | met |
| clamp trip, 30 samples, 3 sigma (0.4 / 1.1 V) | at least 40 mV | 59.4 / 57.0 mV | 55.6 / 46.4 mV | 69.9 / 67.8 mV | schematic | met |
| clamp margin, 30 samples, 3 sigma (0.4 / 1.1 V) | at least 0 | 1190 / 492 mV | | | schematic | met |
| wake_short, settle / largest current / pulses above the limit | 800 us / 60 mA / 0 | | 76.2 us / 56.3 mA / 0 | | extracted core | met |
| timer_s1, T*VOUT/(T + Ton) less the clamp's trip at VREF 1.1 V, VOUT 1.5 / 2.5 V | at least 0 | 92.2 / 926 mV | 96.0 / 930 mV | 81.0 / 916 mV | schematic | met |
| timer_ceiling, testmode period less hold-off + Ton + toff, VOUT 1.5 / 2.5 V | at least 0 | 5.88 / 3.33 us | 4.03 / 0.56 us | 7.15 / 5.35 us | schematic | met |
| timeout_ratio, T/Ton, VOUT 1.5 / 2.5 V | 4.5 to 5.5 | 4.99 / 5.04 | 4.97 / 5.02 | 5.00 / 5.05 | schematic | met |
| pulse_group_1m / pulse_group_100u, largest group fired back to back | at most 2 | 1 / 2 | 1 / 1 | 2 / 2 | extracted core | met |

The clamp's nominal rows and its mismatch rows at typical come from the CI run above; the slow and
fast mismatch figures of the clamp's trip come from `signoff sim` runs on commit 1d3a50e
(2026-12-22, schematic) and were not rerun with the new timeout. The design notes give the runs.

The core's own configuration (signoff/core.toml, kind analog) ends in SIGNOFF PASS in the same CI
run: DRC and LVS clean on power, drivers and zcd, the dead times and LX damping on the extracted
drivers and power stage, and zcd_turn_off, the inductor current at the rectifier's turn-off as a
share of the peak on one 10 uW pulse through the extracted core (-0.13 % typical, -2.48 % slow,
+1.60 % fast against -15 to +25 %, `signoff sim signoff/core.toml zcd_block`, 2026-12-23). The core
has no planted layout fault at present (pending list). The planted faults of the macro, the
one-shot's resistor (tests/faults/oneshot_rhigh.patch) and the bias start-up device's gate tied to
its source (tests/faults/bias_startup_gate.patch), make the ton and bias_startup rows fail, and the
faults check passes on both.

The rectifier timeout is a second one-shot at five times Ton's resistor and the hold-off is timed
by one of the comparator's bias units (design notes, Sequencer timers). eff_10u and func_8u are not
held to pairs, because at 8 and 10 uW one pulse's VIN step is below the comparator's hysteresis:
their runs fired groups of up to 2 and 3. The full wake runs (`make wake`) and the crossings
(`make crossings`, doc/crossings.rst) were not rerun on the new sequencer.

Each pulse's three logic cascades now run at looser solver options in short windows that the
pulse stop opens at their first logic edge, and everything else at the tight ones, because a
comparator or timer that trips on a slow ramp at looser options can throw a Newton iterate far
enough that the kit's Verilog-A models return NaN (design notes, Run cost). The efficiency runs are
measured over pulses 3 to 23 and stop as pulse 24 starts, the zcd runs measure their first pulse,
and the clamp and timer benches were shortened. In this CI run a converter run took 46,044 to
94,770 time points (1,890 to 3,980 a pulse, against 4,100 to 5,600 in CI at 6fd0060) and up to
675 s of CPU, a zcd sample about 4,650 points and up to 45 s, and `make test` 174 CPU-minutes
against 120. The machine's speed changes from run to run: the CI run of 2e541b3 made the same
points in 224 CPU-minutes, and a fixed six-pulse deck took 308 s of CPU right after it against
184 s at 16:00, so the points are the figure to compare.
The figures above moved by at most 0.015 point and 0.3 mV against the CI run of 6fd0060.
signoff/pending lists this and everything else that is still open.

## Views

| Block | Schematic | Layout | In the converter benches |
|---|---|---|---|
| power, drivers, zcd | ip/ | layout/core.py, one GDS each | extracted, parallel fingers merged |
| core (power, drivers, zcd placed and strapped) | ip/core.spice | layout/core.py, build/layout/core.gds | not simulated; DRC and LVS only |
| bias, vcomp, clamp, oneshot, seq, lshift | ip/ | not drawn | schematic with estimated wire loads |

![Drawn core: power stage, drivers and ZCD](doc/core.png)

The core cell places the power stage, the drivers beside its gate stubs and the ZCD beyond them,
mirrored so that its input pair faces LX: the ZCD's ring is 113 um from the power stage and 117 um
from the LX strap. Straight straps join GP (Metal2), GN (Metal4), and LX, VOUT and VSS (Metal5);
PGND stays the power stage's own. DRC and LVS of the core are clean (`signoff run
signoff/core.toml`, 2026-12-22, SIGNOFF PASS, 100,869 um2).

The plot is drawn by `make layout-plot`. Magic extracts one device per finger, which would put
some 360 MOS instances into every converter run. The project therefore signs off the core on its
own netlists: `make extract` runs Magic through signoff and layout/merge.tcl merges the parallel
fingers of each device into one instance with its finger count, keeping all of Magic's
capacitance. signoff/core.toml (kind analog) checks DRC, LVS and the rows on each drawn block
alone, and signoff/bugsip.toml simulates the merged netlists in every converter bench.

## Use

The commands are run from the project's root.

| Command | What it does |
|---|---|
| `make` | Runs the converter at 10 uW and 1 mW at the typical corner and prints its figures |
| `make test` | The project's own tests, then `signoff run` on every configuration in signoff/ |
| `make wake` | The wake-up benches from the sources' open-circuit voltages at the three corners, which take too long for CI |
| `make layout` | Draws the core cells from the kit's PCells into build/layout (layout/core.py) |
| `make extract` | Extracts the core cells with Magic and merges their parallel fingers into build/merged |
| `make layout-plot` | Draws doc/core.png from the core cells |
| `make crossings` | The block benches at the crossings of the corner ranges, the zcd run where blanking and the ZCD's recovery move apart, and the converter at both ends of the set-point range, outside CI |
| `make options` | The converter's figures under the tight reference solver options and under the adopted ones, side by side with their tolerances, outside CI (`JOBS=N` runs N simulations at a time) |

`make test` is the test command, and CI runs it. Each bench in benches/ is a plain ngspice deck
that can also be run by hand from the project's root with `ngspice -b benches/NAME.sp`, which reads
the kit's models through the project's .spiceinit. The converter decks write `eff.dat` or `zcd.dat`
and the ZCD block bench writes `zcd_block.dat`. `tclsh benches/eff.tcl`, `benches/zcd.tcl` or
`benches/zcd_block.tcl` in the same folder prints the figures.

The project needs the `signoff` command of this machine, with ngspice 45 and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off.
signoff/pending lists every row that is not met yet and every part of the design that is not built
yet, each with its reason.

## Documents

- doc/design_review.rst: the cases found against the plan and the test or run that covers each.
- doc/design_notes.rst: each design attempt that failed, with its cause and fix.
- doc/crossings.rst: the run of the corner crossings, with every figure against its limit.
