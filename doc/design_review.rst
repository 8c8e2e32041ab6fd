Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases by hand through ordinary operation, the limits and mode changes, and the budgets. No
simulation was run for the review. A second reading of the plan added cases S1 to S3. We keep every
case that held for the plan below, with the test or run that covers it and its status on the
schematic.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - An edge-triggered comparator with a 5 us delay fires once and never again, because one pulse
       lowers VIN by less than the comparator's own swing. VIN then climbs to VOUT. The same
       happens after power-up with VIN far above the set point.
     - serious
     - Pulses fire on the comparator's level after a hold-off (``seq``), so bursts run until VIN is
       below the set point.
     - ``zcd`` starts VIN 30 mV above the set point in every sample, and every one of the 30
       samples fired its pulses (met in CI). ``wake_10u`` and ``wake_1m`` start VIN at the
       source's open-circuit voltage and reach the set point at the three corners (``make wake``,
       outside CI, 2026-12-22). ``wake_short`` runs in CI. ``testmode`` is not built yet.
   * - R2
     - LX rings undamped at the end of each pulse, so the long runs take tens of thousands of
       points per pulse and overrun CI.
     - serious
     - A damping switch ties LX to VIN between pulses. Every long deck sets a maximum step and logs
       its CPU time and point count. LX carries about 115 pF of drain capacitance, so the ring
       impedance is near 440 ohm and the damper is 0.28 to 0.56 kohm, not 1.5 to 2 kohm.
     - ``lx_damping_10u`` and ``lx_damping_1m`` (LX within 50 mV of VIN 1 us after the rectifier
       turns off) are met at every corner in CI. Each converter run prints ``points_per_pulse`` and
       its transient time. In CI at e4d4ab9 (2026-12-23, extracted core) a converter run took
       715 to 1,086 s of CPU against 3 minutes, and ``make test`` 260 CPU-minutes against 120,
       which the pending list records with the attempts of the design notes.
   * - R3
     - Before the bias runs, a sequencer that powers up with the switch on rings the inductor at
       0.3 to 0.65 A. A missed ZCD lets the current reverse.
     - serious
     - BGOOD holds the pulse latch reset through plain gates, so both power gates stay off. The
       drivers hold GN low and GP high with no bias. A fixed 5 us timeout ends a rectifier phase
       that the ZCD misses. A volt-second replica timer was not adopted, because a stuck ZCD is a
       production reject.
     - ``wake_10u`` and ``wake_1m`` start every latch wrong by ``.ic`` and hold the inductor
       current to 60 mA at the three corners (at most 54.3 mA, ``make wake``, 2026-12-22).
       ``wake_short`` does the same in CI at the slow corner (56.3 mA at e03a482).
   * - R4
     - A window of 1024 TCK cycles holds about 7 pulses, so one count is 15 %. An early ZCD trip
       barely changes the charge per pulse.
     - serious
     - The window is 4096 TCK cycles. The datasheet will state from the model that an early ZCD is
       not visible in the count.
     - The test logic and its bench are not built yet, and are listed as pending.
   * - R5
     - A ZCD at 2 to 10 uA needs 50 to 130 ns to swing on a 68 uV/ns ramp, so the current reverses
       to -7 to -33 % of peak.
     - serious
     - The ZCD runs at up to 50 uA during the rectifier phase only, and lightly from the start of
       the pulse. Its trip point is advanced by a built-in offset.
     - ``zcd`` prints ``il_off_pct`` over 30 mismatch samples and ``loop_delay_ns`` beside it. Met
       in CI at typical on the extracted core, -14.6 to +13.9 % at 3 sigma against -15 to +25 %
       (-8.1 to +13.3 % on the schematic before the layout). In CI on 2026-12-23, measured on the
       second pulse, -10.7 to +11.9 %.
   * - R6
     - A one-shot starved by the peaking source's current spreads Ton from 0.5 to 1.8 us. At 1.8 us
       a 1 mW pulse drops VIN by 48 mV at the slow corner.
     - serious
     - The one-shot charges a MIM capacitor from its own trip level through an rppd resistor, so Ton
       follows R C.
     - ``ton`` holds ``oneshot.ton_us`` to 0.8 to 1.2 us at the three corners and at VOUT 1.5 and
       2.5 V. Met in CI, 0.801 to 1.197 us, with little margin at both ends.
   * - R7
     - The synchroniser moves a pulse near either window edge to the wrong side, so the count
       error reads 1 by chance.
     - minor
     - The testmode bench will count reference pulses by the TCK edge that samples them.
     - Not built yet, listed as pending with the test logic.
   * - R8
     - At VREF 0.4 V and VOUT 2.5 V toff is 0.19 us, and 0.15 us with short Ton. Blanking plus the
       ZCD loop may not fit.
     - minor
     - Blanking is about 80 ns (``seq``). It was lengthened from 30 ns to cover the ZCD's
       recovery after FULL rises, which leaves less room for this case.
     - The crossing run at VREF 0.4 V and VOUT 2.5 V at the fast corner (``make crossings``,
       outside CI, 2026-12-22, schematic) gives a toff of 0.147 us. The ZCD's recovery pulse (24 to
       42 ns into the rectifier phase) is blanked, and the ZCD ends every pulse at -1.7 to -2.2 %
       of the peak current. Met on the schematic.
   * - S1
     - The 1 mW source at open circuit puts 2.0 V on VIN with VOUT at 1.5 V. A fixed 1 us Ton
       peaks at 91 mA, and with VIN above VOUT the rectifier current does not fall, so the timeout
       ends it near 135 mA and the next pulse starts from there.
     - serious
     - An input clamp (``clamp``), a second VIN comparator whose pairs are skewed 5:1, trips 53 to
       73 mV above VREF. While it is high no pulse starts, and a bleeder of about 100 ohm of rppd
       and a 200 um NMOS draws 13 to 18 mA from VIN to PGND. The trip stays below
       5*VOUT/(5 + Ton), the level above which the timeout rather than the ZCD would end a pulse.
     - ``clamp`` holds the trip outside the regulation band and below that level at VREF 0.4 and
       1.1 V at every corner (52.9 mV at slow, 71.2 mV at fast, margin 56.8 mV at slow), and
       over 30 mismatch samples at typical and slow (46.4 mV and 50.8 mV at slow, 3 sigma,
       ``signoff sim``, 2026-12-22, schematic). ``wake_1m``
       (``make wake``, 2026-12-22) settles in 340 to 446 us with at most 54.3 mA and no pulse above
       the level at the three corners. ``wake_short`` runs in CI at the slow corner.
   * - S2
     - A part whose ZCD trips as soon as blanking ends loses about 10 points at 1 mW, yet raises
       the count at the planned test point by only 9 %, inside the spread from Ton.
     - serious
     - A second count at VREF 1.1 V and VOUT 1.5 V, where the same fault raises the count by 87 %,
       is the intended screen.
     - The test logic and the testmode bench are not built yet. The rule is kept with them in the
       pending list.
   * - S3
     - At the slow corner a 1 mW pulse drops VIN by 21 mV, and a comparator slower than the 1 us
       hold-off fires a second pulse, so VIN can end 40 mV low before offset.
     - serious
     - The hold-off is 6 us, longer than the comparator's delay after one pulse's VIN step. With
       1 us the converter fired bursts of three pulses even at typical. The regulation rows are
       also held to 40 mV less the comparator's 3-sigma offset (7.2 mV) in the project's own rows
       ``vin_reg_10u_offset`` and ``vin_reg_1m_offset``.
     - ``eff_1m`` and ``eff_10u`` print ``vin_err_mv`` at every corner.

Review of the corners, the drawn core and the test logic
--------------------------------------------------------

A second review read the first cut as built and the work planned next. Its cases T1 to T4 and the
blanking race are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - T1
     - A 4096-cycle window with real TCK edges costs 97,000 to 288,000 time points, so a
       mixed-signal testmode run cannot fit its CPU time.
     - serious
     - The window is a parameter of the logic. The mixed-signal run sets about 256 cycles.
     - The test logic is not built yet and is listed as pending.
   * - T2
     - Wake rows with a 100 mA limit passed a converter that never starts, and blocking every
       pulse while VIN is above VOUT leaves VIN at 2.0 V at slow for good.
     - serious
     - The wake rows keep 60 mA, 1,500 us and 800 us at every corner. The input clamp of S1 brings
       VIN down through its bleeder.
     - ``make wake`` (2026-12-22, schematic) met every row at the three corners: ``wake_10u``
       settles in 326 to 413 us with at most 28.4 mA, ``wake_1m`` in 339 to 446 us with at most
       54.3 mA and no pulse above 5*VOUT/(5 + Ton). Every latch starts wrong by ``.ic``.
       ``wake_short`` (VIN 150 mV above VREF 1.1 V, VOUT 1.5 V, slow) runs in CI and stops at the
       fourth pulse, not the tenth, to stay within its CPU time.
   * - T3
     - The comparator's hysteresis is as wide as one pulse's VIN step, so pulses come in pairs
       whatever the hold-off.
     - serious
     - We keep the pairs. Cutting the hysteresis would raise the supply charge per output edge of
       a comparator whose input creeps through its trip point. The model and the datasheet will
       state the pairs, with the hysteresis and delay that ``vcomp_offset`` prints.
     - The converter runs fire pairs at every corner (8.0 us apart at 1 mW typical).
       ``vcomp_offset`` prints 1.7 to 3.2 mV of hysteresis and 4.4 to 7.2 us of delay over 30
       samples. The model is not built yet.
   * - T4
     - A 16-bit saturating count can never saturate in a 4096-cycle window.
     - serious
     - The count has 11 bits.
     - The test logic is not built yet and is listed as pending.
   * - Blanking
     - Blanking (rhigh and MIM) and the ZCD's recovery after FULL (MOS) move with different
       corners, with 80 against 73 ns at typical and about 50 against 48 ns at fast.
     - minor
     - The crossings run the 4-pulse zcd bench at ss and tt with bcs passives and at ff with wcs.
     - ``make crossings`` (2026-12-22, schematic): the recovery pulse lasted up to 46 ns at tt
       with bcs passives and up to 57 ns at ff with wcs, blanking covered it in every run, and the
       ZCD's own decision ended every rectifier phase (-0.9 to +6.4 % of peak).

Review of the input clamp
-------------------------

The input clamp of S1 changes the plan, so a reader who had no part in it reviewed the change from
the specification and the changed plan before it was built, and worked concrete cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - C1
     - At 1 mW with VREF 0.4 to 0.5 V the pulse rate with a 6 us hold-off may carry only 0.55 to
       0.92 mW, so the clamp would hold VIN and the bleeder would burn the rest.
     - serious
     - The maximum input power at each set point comes from the model and goes in the datasheet.
     - ``hold_1m`` (``benches/wake.toml``, 1 mW source at VREF 0.5 V, fast, 2026-12-22): the
       pulses carried the 800 uW that the source gives at 0.5 V at 177 kHz, with 4.7 mV of VIN
       error, and the clamp stayed low. The model is not built yet.
   * - C2
     - A short wake case at VREF + 150 mV with the 10 uW source cannot fail.
     - serious
     - The short case uses the 1 mW source at the slow corner, VREF 1.1 V, VOUT 1.5 V, with VIN
       started at 1.25 V, above the clamp and above 5*VOUT/(5 + Ton), and every latch wrong.
     - ``wake_short`` in CI: settle 77 us, 56.3 mA against 60 mA at e03a482, no pulse above the level.
   * - C3
     - The first short case would overrun its CPU time.
     - serious
     - The short case runs at one corner and stops at the fourth pulse.
     - 108 CPU-seconds at slow.
   * - C4
     - Bursts are one to three pulses long, so the model must take the burst length from a
       comparator run.
     - minor
     - The model will take the hysteresis and delay from ``vcomp_offset``.
     - The model is not built yet.
   * - C5
     - With the clamp, a stuck ZCD lowers the test count (about 19 against 260) instead of
       raising it.
     - minor
     - The logic bench and the datasheet will give two-sided limits on the count.
     - The test logic is not built yet.
   * - C6
     - A pair skewed by narrowing one side would carry a 3-sigma trip spread near 13.6 mV, and the
       slow wake peak was 57.6 mA against 60 mA.
     - minor
     - The skew widens one side (32 against 8 um). The wake peak is a row at every corner.
     - ``wake_short`` peaks at 56.3 mA at slow in CI at e03a482 (extracted core), with the
       shorter slow Ton of the one-shot's varicap (59.6 mA before it, schematic core). The trip's
       3-sigma spread over 30 samples is 46.4 to 58.9 mV at slow, VREF 1.1 V, with 5:1 pairs of
       32 and 160 um2.

Review of the run cost
----------------------

A third review read the drawn core, its corners and the run cost, and measured where a converter
run spends its time points. A reading of the work order for the run cost added W2 to W5. We keep
the cases of the run cost here. The timers, the start-up row and the layout fault of the same
review (U1 to U3, V2 to V4 and W1) follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - U4
     - A 4-pulse run at 1 mW took 25,363 points, most of them in three logic cascades of about
       60 node edges each, and the XSPICE pulse counter cut trtol to 1 for the whole circuit.
     - serious
     - The pulse counter is a control-language loop, so trtol is no longer forced to 1. Its default
       of 7 stopped 2 of 44 runs, so the fixture sets 3. The efficiency rows are split so that the
       typical corner runs once. reltol 1e-3 and longer maximum steps stopped short runs, and the
       cause was not found, so neither is taken. The lean sequencer is not built yet.
     - Every converter run prints its points, points a pulse and CPU time, and CI prints the CPU
       time of ``make test``. With trtol 7 a converter run took 83,125 to 115,795 points on the
       working tree (2026-12-23) against 159,287 to 206,646 in CI at e03a482. With trtol 3, CI at
       e4d4ab9 (2026-12-23) took 110,269 to 150,884 points a run and 260 CPU-minutes for ``make
       test`` against 369. In CI on 2026-12-23, with the new sequencer and timeout, 105,364 to
       144,857 points a run and 273 CPU-minutes. The stops of looser runs come from a comparator
       or timer tripping on a slow ramp within one long step, which throws a Newton iterate far
       enough that the kit's models return NaN. The cascades now run at looser options in windows
       opened by their first logic edge (42 six-pulse copies ran through), and the runs stop at
       pulse 24. In CI on 2026-12-24 (f7d109c) a converter run took 46,044 to 94,770 points and
       ``make test`` 174 CPU-minutes (224 in the CI run of 2e541b3 on a slower phase of the
       machine).
       Still above 3 minutes a run and 120 CPU-minutes in all, which the pending list records.
   * - W2
     - ``resume`` after a run that reached tstop or aborted starts again from t = 0 over the data,
       and a ``stop when`` stops the run again while its condition holds.
     - serious
     - The loop resumes only a run paused at the edge it armed, below tstop, and arms the opposite
       edge at each pause. It counts the pulses again from the data, and fails on every other
       ending, an abort included.
     - tests/pulse_stop.test runs the loop on a stand-in pulse train: the stop at the third pulse,
       a run to tstop, a run too short for its pulses, an abort, a missing P or SET, and the loose
       windows it opens with and without ZC and while BGOOD is low (9 tests, all pass).
   * - W3
     - At 10 uW the 1 us maximum step puts about 1,000 points between two pulses.
     - serious
     - A 5 us and a 10 us maximum step stopped 8-pulse runs at the slow corner, so the step stays
       at 1 us until the comparator's flip is robust.
     - Hand runs of 8-pulse copies of eff_10u (2026-12-23, design notes). Open, in the pending
       list.
   * - W4
     - The budget reserved too little for the testmode runs and nothing for the CPU outside the
       transients or for the timer bench.
     - serious
     - The budget table in the design notes lists every run of ``make test`` with its cost and
       reserves the timer bench, the model's transistor run and three testmode runs at their real
       cost.
     - The design notes' budget table, from the CI run of e4d4ab9: near 360 CPU-minutes against
       100, in the pending list.
   * - W5
     - Option checks made once, before the circuit changes, go stale.
     - serious
     - ``make options`` runs the tight reference options and the adopted ones on the current
       circuit and prints the figures side by side with their tolerances. It gates nothing and is
       rerun after every change to ip/ or the fixture.
     - tests/options.test covers its comparison and the tight reference copy of the loose
       windows (37 tests). Its run on the split varicap with trtol 3 (2026-12-23) put all 49
       figures inside their tolerances (design notes, Option check). It was not rerun on the new
       timers or the loose windows, which the pending list records; the windows' figures were
       compared by hand with the CI run of 6fd0060 instead.

Review of the timers, the start-up row and the layout fault
-----------------------------------------------------------

The cases U1 to U3, V2 to V4 and W1 come from the same review. The new timers change the
architecture, so a reader who had no part in them reviewed a written proposal from the
specification and the plan before it was built, worked the cases below by hand and with small
block runs (bias, comparator and a stand-in hold-off, one open-loop run a corner, no mismatch), and
found X1 to X6. A reading of the README against the idle deck found Y1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - U1
     - The rhigh-and-MIM hold-off and timeout were measured by no bench. At tt with bcs passives
       the hold-off fell to about 3.9 us, below the comparator's delay, and at ff, 85 C, bcs the
       timeout left no S1 margin at VOUT 1.5 V and VREF 1.1 V.
     - serious
     - The timeout is a second one-shot at five times Ton's resistor, with no bias. The hold-off
       is timed by one of the comparator's bias units.
     - The timer bench's rows timer_s1, timer_ceiling and timeout_ratio at every corner and VOUT
       1.5 and 2.5 V, met on the schematic (2026-12-23, design notes, Sequencer timers): T/Ton
       4.97 to 5.06, S1 margin at least 80 mV at 1.5 V. The clamp's S1 rows and the wake runs take
       T and Ton from their own runs.
   * - V2
     - A timeout scaled by the bias current would be about 2.4 us at ff, 85 C, and unbounded with
       a bias that settles low.
     - serious
     - The timeout needs no bias, so only the hold-off follows it.
     - As U1.
   * - V3
     - Timer rows at the CI corners alone miss U1's case at VOUT 1.5 V.
     - serious
     - The timer rows run at VOUT 1.5 and 2.5 V at every corner. The crossings configuration has
       the extracted cells, ff, 85 C, 1.5 V with bcs passives, and the converter cases.
     - The timer rows as U1. ``make crossings`` on the extracted core, see the record of the
       crossings.
   * - V4
     - A hold-off stretched past the slow comparator's delay could cap the pulse rate below the
       testmode point's.
     - serious
     - timer_ceiling holds hold-off + Ton + toff under the testmode period worked out from each
       run's own Ton and VOUT.
     - Met at every corner and both supplies; the least margin is 0.53 us at slow, 2.5 V.
   * - W1
     - Where one pulse's VIN step is about the hysteresis, no hold-off stops the second pulse of a
       pair.
     - serious
     - The hold-off guards the third pulse. pulse_group_1m and pulse_group_100u hold the largest
       group fired back to back at two at every corner.
     - Every converter run prints pulse_group. On the new sequencer eff_1m and func_100u fired at
       most pairs at fast and typical (2026-12-23), where CI at e4d4ab9 fired threes at fast. In
       CI, see the results table.
   * - X1
     - At 8 and 10 uW one pulse's step (2.3 mV at typical, 1.7 mV at fast, 2.5 V) is below the
       hysteresis (2.9 to 3.4 mV), so groups of three or four fire whatever the hold-off. After a
       pair at 8 uW typical the comparator falls 24 us later, above any hold-off the testmode
       ceiling allows.
     - serious
     - No group row for eff_10u and func_8u. The excursion of a group stays inside the regulation
       rows. The lasting cure is less hysteresis or a faster fall at small overdrive.
     - func_8u at typical fires groups of three (four before). Open, in the pending list.
   * - X2
     - A hold-off ended by an inverter follows VDD while the comparator's delay does not, so at
       2.5 V and 0 C the hold-off ran past the testmode period.
     - serious
     - The hold-off trips through two starved stages near an NMOS threshold.
     - T_H moved under 1 % from 1.5 to 2.5 V; timer_ceiling met at ff_cold_high (2.53 us).
   * - X3
     - The trip inverter on the slow hold-off ramp burned 39 to 155 pC a pulse, 1 to 5 % of the
       10 uW input.
     - minor
     - The trip stages are starved by one bias unit each.
     - The timer bench prints the hold-off's charge a pulse: 0.6 to 4.4 pC.
   * - X4
     - The switched bias unit dipped PB by 2 to 4 mV every time P fell.
     - minor
     - While P is high the unit runs into a diode load.
     - The timer bench prints PB's dip: at most 0.2 mV.
   * - X5
     - A single step as large as a pair's step overstates the overdrive after a real pair.
     - minor
     - The floor is judged on the converter runs' own pulse groups, not on a step in a block
       bench.
     - As W1.
   * - X6
     - The timeout ratio is not exactly 5, so a fixed 5*VOUT/(5 + Ton) in the clamp and wake
       checks is loose.
     - minor
     - The clamp and wake benches take T and Ton from their own runs.
     - T/Ton 4.97 to 5.06 in the timer bench; tests/wake.test covers the measured timeout.
   * - U2
     - With the start-up device's gate tied off, the bias stayed at 1.9 fA and the bench still
       printed 152 us.
     - serious
     - The start-up figure needs the final current inside 10 to 50 nA and BGOOD rising after the
       current settles. A planted fault ties the start-up device's gate to its source.
     - tests/startup.test (21 tests). bias_startup met at the three corners (2026-12-23); the
       fault gave no figure at typical and slow and 1,667 us at fast, and the faults check passed on it in CI (2026-12-23).
   * - U3
     - The layout fault was caught at slow only, by a window that assumed a 1 ohm rectifier and
       the 10 uW slope at VOUT 2.0 V.
     - serious
     - zcd_turn_off now judges the inductor current at the rectifier's turn-off as a share of the
       peak, on one 10 uW pulse through the extracted core, so its window is the specification's
       at every corner. The old fault is not caught under it and was removed.
     - zcd_turn_off -0.16, -2.53 and +1.60 % at typical, slow and fast (2026-12-23, extracted).
       No LVS-clean slip caught at typical is drawn yet. Open, in the pending list.
   * - Y1
     - The README gave the idle power without its conditions. In regulation the draw is up to
       21 % higher.
     - minor
     - The README states the conditions.
     - Idle deck by hand, typical: 464 to 497 nW (2026-12-24).
