# Bugsip

Bugsip is the controller of a boost converter for an RF-harvesting sensor node, a macro on IHP
SG13G2 built from sg13_hv devices. It holds the rectifier output VIN at a set point VREF of 0.4 to
1.1 V and moves 8 uW to 1 mW through an external 22 uH inductor into a storage node VOUT of 1.5 to
2.5 V, which also supplies the macro. The converter runs in discontinuous mode. A continuous-time
comparator fires fixed-on-time pulses while VIN is above the set point, and a zero-crossing
comparator ends each rectifier phase.

Between pulses only a 20 nA peaking bias source, the VIN comparator and the input clamp draw
current. The one-shot and the zero-crossing comparator are switched on for the 1 to 4 us of each
pulse, so the idle floor of the controller stays near 0.4 uW. The input clamp holds off pulses
while VIN is about 50 mV above the set point and bleeds VIN down, so no pulse starts where VIN is
so close to VOUT that the rectifier current would not fall before the 5 us timeout.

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
| clamp | ip/clamp.spice | Second VIN comparator skewed about 50 mV above VREF, with a current-limited bleeder from VIN to PGND |
| oneshot | ip/oneshot.spice | Ton of about 1 us from an rppd resistor and a MIM capacitor, biased only while timing |
| seq | ip/seq.spice | Level trigger with 6 us hold-off, pulse latch, 80 ns ZCD blanking, 5 us rectifier timeout, bias-good reset |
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

All figures come from the transistor-level schematic in ngspice, from `signoff run
signoff/bugsip.toml` in CI on a clean clone (2026-12-21). No figure comes from an extracted layout or
from the model, neither of which exists yet. Typical is tt, 27 C, VOUT 2.0 V. Slow is ss, 0 C,
VOUT 1.5 V, wcs passives, and fast is ff, 85 C, VOUT 2.5 V, bcs passives. The efficiency rows run at
VOUT 2.0 V at every corner, and the regulation rows at the corner's own VOUT.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| eff_10u, efficiency at 10 uW | at least 55 % | 89.0 % | 90.8 % | 82.2 % | met on the schematic, core not drawn |
| eff_1m, efficiency at 1 mW | at least 80 % | 95.1 % | 94.4 % | 95.1 % | met on the schematic, core not drawn |
| eff_10u_stretch | at least 70 %, typical | 89.0 % | | | met on the schematic |
| p_ctrl, controller power with no pulses | at most 600 nW, typical | 270 nW | | | met |
| vin_reg_10u, VIN from the set point | at most 40 mV | 5.0 mV | 3.4 mV | 4.9 mV | met |
| vin_reg_1m | at most 40 mV | 11.5 mV | 12.0 mV | 9.0 mV | met |
| zcd_current, current at rectifier turn-off, 30 samples | -15 to +25 %, 3 sigma | -8.1 to +13.3 % | | | met |
| bias_startup, at VOUT 1.5 V | at most 1000 us | 84 us | 108 us | 61 us | met |
| function_typ, net power out at 8 uW in | at least 4.4 uW | 6.6 uW | | | met |
| function, net power out at 100 uW in | at least 55 uW | 93.9 uW | 92.7 uW | 86.1 uW | met |
| model_agreement | at most 3 points | | | | model not built |
| testmode, logic_bench, logic_reset, flow rows | | | | | test logic not built |

Rows of the project's own configuration:

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| ton, one-shot on-time at VOUT 1.5 and 2.5 V | 0.8 to 1.2 us | 0.979 to 0.992 us | 1.180 to 1.197 us | 0.801 to 0.811 us | met |
| dead_time_on / dead_time_off | 2 to 10 ns | 3.97 / 4.41 ns | 6.71 / 8.93 ns | 2.74 / 2.71 ns | met |
| lx_damping_10u / lx_damping_1m, LX to VIN 1 us after turn-off | at most 50 mV | under 0.01 mV | under 0.01 mV | under 0.01 mV | met |
| vin_reg_10u_offset / vin_reg_1m_offset | at most 32.8 mV | 5.0 / 11.5 mV | 3.4 / 12.0 mV | 4.9 / 9.0 mV | met |
| wake_10u, wake_1m (`make wake`, outside CI) | settle, at most 60 mA | | | | not run to completion |

The ZCD's loop from its decision to the rectifier gate takes 4.2 to 4.3 ns over the 30 samples. The
one-shot planted fault (tests/faults/oneshot_rhigh.patch) makes the ton row fail, and the faults
check passes on it. signoff/pending lists what is still open.

## Views

| Block | Schematic | Layout | In the converter benches |
|---|---|---|---|
| power, drivers, zcd | ip/ | layout/core.py, one GDS each | extracted, parallel fingers merged |
| bias, vcomp, clamp, oneshot, seq, lshift | ip/ | not drawn | schematic with estimated wire loads |

![Drawn core: power stage, drivers and ZCD](doc/core.png)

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

`make test` is the test command, and CI runs it. Each bench in benches/ is a plain ngspice deck
that can also be run by hand from the project's root with `ngspice -b benches/NAME.sp`, which reads
the kit's models through the project's .spiceinit. The converter decks write `eff.dat` or `zcd.dat`,
and `tclsh benches/eff.tcl` or `tclsh benches/zcd.tcl` in the same folder prints the figures.

The project needs the `signoff` command of this machine, with ngspice 45 and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off.
signoff/pending lists every row that is not met yet and every part of the design that is not built
yet, each with its reason.

## Documents

- doc/design_review.rst: the cases found against the plan and the test or run that covers each.
- doc/design_notes.rst: each design attempt that failed, with its cause and fix.
- doc/crossings.rst: the run of the corner crossings, with every figure against its limit.
