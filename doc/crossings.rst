Corner crossings
================

CI judges Bugsip at three corners: typical (tt, 27 C, VOUT 2.0 V), slow (ss, 0 C, VOUT 1.5 V, wcs
passives) and fast (ff, 85 C, VOUT 2.5 V, bcs passives). The ranges of the specification also
allow the other crossings of process, temperature, supply and passives. Before the corners count as
closed we ran each block's shortest bench once at seven of these crossings, the converter's zcd
bench where blanking and the ZCD's recovery move apart, and the converter at both ends of the
set-point range. These runs stay out of CI.

Every figure below comes from the schematic (the transistor-level netlists of ip/ in ngspice) at
the commit named below, before the drawn core was put back into the benches and before the drivers'
dead-time sense was resized for the layout. No figure comes from an extracted layout or from the
model. Each bench ran once, without mismatch. The crossings have not been rerun on the extracted
core.

Run
---

.. list-table::
   :widths: 25 75

   * - Command
     - ``make crossings``, from the project's root
   * - Configuration
     - benches/crossings.toml, which signoff run in CI does not pick up
   * - Date
     - 2026-12-22, 05:18 to 05:38 UTC
   * - Commit
     - f9bbd61 (the benches and the configuration as run)
   * - Cost
     - 35.9 CPU-minutes and 20.4 minutes of wall time, two ngspice runs at a time, one thread
       each, seed 1, on a machine that was running CI at the same time

The target calls ``signoff sim benches/crossings.toml BENCH --corner LIST -j 2`` once per bench,
with its own folder under build/crossings/. Every run finished and printed its figures, and the
target exited with 0.

Crossings
---------

VDDT follows VOUT as in the locked corners (1.08, 1.2 and 1.32 V at 1.5, 2.0 and 2.5 V).

============  =======  ====  =====  ========
Crossing      Process  Temp  VOUT   Passives
============  =======  ====  =====  ========
ss_hot_low    ss       85 C  1.5 V  typical
ff_hot_low    ff       85 C  1.5 V  typical
ff_cold_high  ff       0 C   2.5 V  typical
tt_wcs        tt       27 C  2.0 V  wcs
tt_bcs        tt       27 C  2.0 V  bcs
sf            sf       27 C  2.0 V  typical
fs            fs       27 C  2.0 V  typical
ss_bcs        ss       0 C   1.5 V  bcs
ff_wcs        ff       85 C  2.5 V  wcs
============  =======  ====  =====  ========

Passives are the res, cap and hbt corners of the kit together. The first seven carry the block
benches. ss_bcs, ff_wcs and tt_bcs carry the zcd bench, because blanking is set by rhigh and MIM
while the ZCD's recovery after FULL is set by MOS devices. The converter at the ends of the
set-point range ran at the locked slow and fast corners.

Limits
------

The crossings are judged against the same rows as CI, taken by name from the specification and
from the project's own configuration. No limit was eased. Where a row is set at typical only, or at
another supply, the crossing figure is compared with it and the table says so. Figures of a bench
that no row holds are recorded against the budgets of the Bugsip architecture (section Blocks),
which are not limits.

===================  ===================  =============================================
Row                  Figure               Limit
===================  ===================  =============================================
bias_startup         startup.t_start_us   at most 1000 us (set at VOUT 1.5 V)
ton                  oneshot.ton_us       0.8 to 1.2 us
dead_time_on         drivers.dead_on_ns   2 to 10 ns
dead_time_off        drivers.dead_off_ns  2 to 10 ns
clamp_band_low/high  clamp.trip_mv_*      at least 40 mV
clamp_s1_low/high    clamp.s1_margin_*    at least 0 mV
p_ctrl               idle.p_ctrl_nw       at most 600 nW (typical, VOUT 2.0 V)
zcd_current          zcd.il_off_pct       -15 to +25 % (3 sigma of 30 samples, typical)
vin_reg_10u, _1m     vin_err_mv           at most 40 mV
vin_reg_*_offset     vin_err_mv           at most 32.8 mV
lx_damping_*         lx_settle_mv         at most 50 mV
function_typ         pout_uw              at least 4.4 uW (8 uW in, typical)
===================  ===================  =============================================

Block benches
-------------

The startup bench ramps VOUT to the crossing's supply, so only the three crossings at 1.5 V hold
bias_startup at its own condition. The others are compared with the same limit.

=========================  ==========  ==========  ============  ======  ======  ======  ======  ==========
Figure                     ss_hot_low  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs  sf      fs      Limit
=========================  ==========  ==========  ============  ======  ======  ======  ======  ==========
startup.t_start_us         72.8        59.9        52.5          62.6    66.5    66.5    63.0    <= 1000
startup.i_bias_na          28.0        27.7        16.9          15.9    26.9    20.0    19.9    no row
oneshot.ton_us             0.979       1.007       1.004         1.142   0.843   0.980   0.995   0.8 to 1.2
oneshot.i_idle_na          0.17        0.46        0.11          0.12    0.11    0.12    0.30    no row
drivers.dead_on_ns         6.85        4.41        2.80          4.46    3.52    4.10    3.82    2 to 10
drivers.dead_off_ns        8.93        6.51        2.93          4.93    3.93    4.34    4.49    2 to 10
drivers.r_sw_mohm          852         672         282           413     413     429     396     no row
drivers.r_rect_mohm        1831        1377        696           1065    1065    979     1158    no row
clamp.trip_mv_vref04       63.5        61.1        47.2          52.7    52.6    52.9    52.3    >= 40
clamp.trip_mv_vref11       58.7        59.3        45.0          50.5    50.0    50.1    50.3    >= 40
clamp.s1_margin_mv_vref04  746         749         1569          1160    1160    1160    1161    >= 0
clamp.s1_margin_mv_vref11  51.0        50.4        871           462     463     463     463     >= 0
clamp.i_bleed_ma           12.9        14.6        16.6          14.8    17.4    15.9    16.1    no row
idle.p_ctrl_nw             451         579         446           330     544     401     419     <= 600, typ
=========================  ==========  ==========  ============  ======  ======  ======  ======  ==========

The clamp figures above are those of the first clamp. The resized clamp was run again at the same
seven crossings, and its figures are in the design notes (section Input clamp).

The idle bench fired no pulse at any crossing (P stayed below 0.2 uV). The drivers bench left LX
within 0.001 mV of VIN 1 us after the last pulse everywhere.

The comparator, the level shifter and the ZCD block have no row. The comparator's delay is the
slowest of its rising and falling steps of 10 mV at common modes 0.5, 0.7 and 1.0 V, and its
current is that of the bias and the comparator together.

=========================  ==========  ==========  ============  ======  ======  ======  ======  ===========
Figure                     ss_hot_low  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs  sf      fs      Budget
=========================  ==========  ==========  ============  ======  ======  ======  ======  ===========
vcomp delay, us            4.32        3.87        7.67          6.97    4.24    5.84    5.39    5
vcomp largest current, nA  227         226         138           129     218     163     162
vcomp largest hyst., mV    5.08        3.95        4.73          4.85    4.08    4.73    4.27
lshift.tpd_ns              1.34        0.81        0.47          0.75    0.72    0.72    0.78
lshift.i_static_na         0.003       0.049       0.002         0.001   0.001   0.003   0.003   0
lshift.i_vddt0_na          0.002       0.019       0.000         0.000   0.000   0.001   0.012   0
zcd_block.trip_mv          5.03        4.50        1.86          3.25    3.72    3.38    3.51
zcd_block.delay_ns         41.7        34.8        22.4          31.4    22.4    27.3    25.9    40
zcd_block.i_full_ua        23.5        27.1        51.2          29.4    48.3    35.9    37.4    up to 50
=========================  ==========  ==========  ============  ======  ======  ======  ======  ===========

The zcd_block rows do not come from make crossings. They come from a rerun of the corrected bench
on a later ZCD schematic, which the list of misses below describes.

ZCD against blanking
--------------------

The zcd bench is the converter at 10 uW with VIN started 30 mV above the set point, and its third
pulse is measured. It ran once at each crossing, without mismatch, so its figure is one sample and
not the row's 3-sigma spread.

The ZC columns give the recovery pulse of the ZCD's output after the rectifier turns on, read from
the written vectors of the third pulse. The sequencer blanks it for about 80 ns (typical).

=================  ======  ======  ======  ==========  ==========
Figure             ss_bcs  tt_bcs  ff_wcs  ss_hot_low  Limit
=================  ======  ======  ======  ==========  ==========
zcd.il_off_pct     3.21    6.44    -0.91   2.08        -15 to +25
zcd.il_peak_ma     18.8    18.8    27.7    23.2
zcd.loop_delay_ns  8.19    4.23    3.13    8.94
toff, us           0.386   0.252   0.300   0.477
ZC recovery, ns    none    32-46   38-57   none
points per pulse   3083    3319    3268    2967
CPU, s             108     119     105     84
=================  ======  ======  ======  ==========  ==========

The ss_hot_low column is not part of make crossings. We ran it afterwards, on the same commit
(2026-12-22, 05:43 UTC), because the ZCD block bench saw a late recovery at that crossing::

   signoff sim benches/crossings.toml zcd --corner ss_hot_low --samples 0 --out build/diag/zcd_ss_hot_low

In every run the recovery pulse ended without ending the rectifier phase, so the blanking covered
it, and the ZCD's own decision ended the phase.

Ends of the set-point range
---------------------------

The converter ran with the deck of eff_1m changed only in its source, set point and run length
(benches/eff_vref04.sp and eff_vref11.sp), and its run also wrote the inductor current and the
rectifier gate, so benches/zcd.tcl reads the current at turn-off of the third pulse. The other
figures are those of benches/eff.tcl, over pulses 5 to 25.

At VREF 0.4 V the source is the specification's 8 uW one (0.8 V through 20 kohm), whose
open-circuit voltage lies far above the clamp's trip, so the converter and not the clamp holds VIN.
At VREF 1.1 V it is the 1 mW source (2.0 V through 1 kohm).

=========================  ======================  =======================  ============
Figure                     VREF 0.4 V, fast        VREF 1.1 V, slow         Limit
                           (VOUT 2.5 V, 8 uW)      (VOUT 1.5 V, 1 mW)
=========================  ======================  =======================  ============
eff_pct                    60.9                    93.0                     no row here
pin_uw                     8.00                    991
pout_uw                    4.87                    922                      >= 4.4, typ
vin_err_mv                 4.70                    17.4                     <= 40, 32.8
pulses                     26                      25
pulse_rate_khz             2.95                    8.16
lx_settle_mv               0.0004                  0.000001                 <= 50
il_off_pct, pulse 3        -2.06                   +1.99                    -15 to +25
il_off_pct, pulses 5-25    -2.2 to -1.7            +2.0 to +3.6
il_peak_ma                 14.3                    58.4
toff, us                   0.147                   2.63
loop_delay_ns              3.07                    8.42
points per pulse           3473                    4078
time points                89,117                  103,803
CPU, s                     601                     711
=========================  ======================  =======================  ============

At VREF 0.4 V and VOUT 2.5 V toff is 0.147 us. The ZCD's recovery pulse runs from 24 to 42 ns
after the rectifier turns on and is blanked, and the ZCD decides 144 ns in, so every measured
pulse ended on the ZCD with the current at -1.7 to -2.2 % of its peak. At VREF 1.1 V and VOUT
1.5 V toff is 2.63 us, well inside the 5 us timeout, and the ZCD ended every pulse. The pulse
counts and the efficiency rows' own sources differ here, so efficiency is recorded without a
limit. The net power at 8 uW in is above function_typ's 4.4 uW, which that row sets at typical
only.

Misses and stopped runs
-----------------------

No run stopped, crashed or ran out of time. These cases missed a row or did not work in the run
above, and both are now mended:

- oneshot at tt_bcs: in the run above Ton was 0.797 us against the ton row's 0.8 us, because the
  bcs rppd and MIM alone put R·C near 0.82 of typical and the passives' spread (1.49 to 1) nearly
  fills the 1.5 to 1 window. Half of the timing capacitance is now a varicap, which does not follow
  the MIM corner, and the case is met. The oneshot.ton_us line of the table comes from a rerun of
  the oneshot bench alone at commit 4e0487c (2026-12-22, 19:55 UTC, schematic), with
  ``signoff sim benches/crossings.toml oneshot --corner
  ss_hot_low,ff_hot_low,ff_cold_high,tt_wcs,tt_bcs,sf,fs -j 2``. The one-shot's idle current in
  the table is still that of the run above.
- zcd_block at ss_hot_low: in make crossings the bench took the first rise of ZC from 50 ns after
  FULL, and there the ZCD's recovery pulse started 54 ns after FULL and ended at 91 ns (106 ns on
  the slow second ramp). The printed delay (-179 ns) and trip (6.99 mV) were that recovery pulse,
  and a hand run of the same deck gave a trip of 5.0 mV and about 51 ns of delay. The bench now
  writes ZC, FULL and V(LX)-V(VOUT), and benches/zcd_block.tcl takes as the decision the last rise
  of ZC in each FULL window that no fall follows before FULL falls. Where there is no such rise, the
  script prints no trip or delay and exits with an error. We reran the bench at the seven crossings
  on commit bfd611a (2026-12-22, 19:25 UTC, 26 CPU-seconds, two runs at a time, schematic)::

     signoff sim benches/crossings.toml zcd_block --corner ss_hot_low,ff_hot_low,ff_cold_high,tt_wcs,tt_bcs,sf,fs -j 2 --out build/zcdb/cross

  The ZCD schematic of that commit has the finger counts of the drawn core and no wire estimates,
  unlike the one of f9bbd61. The zcd_block rows above are this rerun. At ss_hot_low the trip is 5.03
  mV and the delay 41.7 ns. In the run's written vectors every crossing still shows a recovery
  pulse, rising 22 to 39 ns after FULL and falling 54 to 86 ns after it on the fast ramp (61 to 97
  ns on the slow ramp), and the bench skipped it at all seven. The converter's zcd run at ss_hot_low
  (f9bbd61) shows no recovery pulse at all, so the recovery most likely comes from the bench's LX
  edge (a 2 ns step through 1 ohm), which is much steeper than the converter's, where about 115 pF
  of drain capacitance and the dead time slow the edge. That converter run was not repeated on the
  later schematic.

These cases meet every row but exceed a budget of the plan:

- The comparator's delay at 10 mV is 7.7 us at ff_cold_high and 7.0 us at tt_wcs against the
  5 us budget, and longer than the 6 us hold-off. The bias current is lowest there (16 to 17 nA).
- The ZCD block's delay is 41.7 ns at ss_hot_low against 40 ns, and its current in toff is
  51.2 uA at ff_cold_high against up to 50 uA (both from the rerun).
- The rectifier is 1.83 ohm and the switch 0.85 ohm at ss_hot_low, against 1 and 0.5 ohm at
  typical with 2.0 V of gate drive.

The VREF 1.1 V run at the slow corner reached the end of its 3 ms with 25 pulses, exactly the
number the efficiency script needs, and was not stopped by the pulse counter.
