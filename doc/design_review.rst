Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner. The table keeps each failing case, its severity, the change it brought and the test
or run that now covers it. A second review of the plan added the cases C1 to C3. Results quote
the clean-clone run of ``.ci/run`` on 2026-12-21, with stage one drawn and extracted, and the
block decks named in the last column; rows R12, R17, R21 and R22 quote the clean-clone run of
the same day on the drawn channel macro (commit 280abc7). A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - A pfet_01v8 input pair needs about 1.2 V of VSG at ss_cold, so its input ceiling (0.34 V) lies
       below the high-range thresholds and the decision takes microseconds.
     - fatal
     - pfet_01v8_lvt input pair, PMOS tail on VBP, tail of 12 uA sized for 0.65 V at the input.
     - ``comparator_block`` at ss_cold with 0.6 V at the input: decision 21.9 ns at 5 mV,
       tail 12.4 uA, tail headroom 14 mV (rows ``comparator_*``, met).
   * - R2
     - With pfet_01v8 mirror and cascode devices the main device sits in triode at ss_cold and
       the step falls by 10 % or more.
     - fatal
     - lvt main devices of W/L 24/12, lvt cascodes, a replica switch and cascode in the reference
       leg.
     - ``bias_headroom`` at ss_cold: main device VSD 237 mV above saturation, IBIAS pin 0.67 V
       (rows ``switch_main_headroom``, ``ibias_pin_floor``, met).
   * - R3
     - A comparator still high when a 10 ns CLEAR ends sets WE or Done again, and the next frame
       reads wrong.
     - fatal
     - CLRI is held until both comparators read low. Comparator recovery under 6 ns.
     - ``count_low`` frame B starts 2 ns after a 10 ns CLEAR placed right after WE (row
       ``function_corners``, met on the extracted stage one). Recovery 5.1 ns at worst in
       ``comparator_block``.
   * - R4
     - At ff the trim's trial bias trips stage one early, it resets itself and the secant moves
       the wrong way.
     - serious
     - VREF1H parked at VDD during the trim; the search exits non-zero outside 3.5 to 6.5 uA,
       without convergence or with Done high.
     - ``tests/test_trim.py`` (known answer, out of range, no movement, no convergence,
       missing value); the trim of every ``count_*`` run.
   * - R5
     - Random arrivals at 20 Mcps leave some gaps after a stage-one trip shorter than the
       decision.
     - serious
     - Decision budgeted at the smallest overdrive; 2 ns least low time on SPAD.
     - ``make random``: seeded frames on the extracted stage one at tt and ss_cold, recorded
       in ``doc/random_arrivals.rst`` (see R15).
   * - R6
     - Untrimmed at ss_cold, stage two trips with 1.8 mV of overdrive and the repeat count is a
       coin toss.
     - serious
     - The function rows use ``count_low``, which trims at every corner.
     - ``function_typical`` and ``function_corners``.
   * - R7
     - A frame that supplies exactly the nominal count never sees WE when the count is high.
     - serious
     - Each frame supplies 1.15 times the nominal count and stops at WE; a missing WE prints nan
       with its reason.
     - ``tests/test_frames.py`` (WE present, WE missing, WE on the last supplied pulse).
   * - R8
     - Stage two's hold node carries a different load than stage one's, so its step differs
       and the exact high-range count breaks.
     - serious
     - HOLD on the MIM top plate, one steering-gate design and load for both stages, stage one's
       HOLD wire load on stage two.
     - ``count_low`` and ``count_high`` print both stages' steps, overdrive and margin;
       ``count_high_typical`` and ``count_high_supply`` (met).
   * - R9
     - Parasitics of 30 to 75 fF beside the MIM move the typical trim away from 5.0 uA.
     - serious
     - C_H of 31.2 um by 31.2 um, so the whole hold node is 2.0 pF.
     - ``count_low`` prints ``ibias_trim_ua`` at every corner: 4.963 uA at tt on the extracted
       stage one, 0.7 % below 5.0 uA.
   * - R10
     - A model that divides by the nominal 2 pF is off by up to 0.43 step.
     - serious
     - The model bench measures each stage's hold capacitance and V0 on its own netlist and
       divides the switch's charge by that capacitance.
     - ``model`` bench at tt: hold nodes of 2.021 and 2.024 pF, model trip errors of 0.022 and
       0.023 step (rows ``model_trip_stage1`` and ``model_trip_stage2``, met), within 0.06 step
       at ss_cold and ff_hot (``make model-parameters``).
   * - R11
     - A count point of 1,150 pulses costs 15 to 33 CPU minutes and CI would pass two hours.
     - serious
     - One ngspice session a count job, the trim in the same session, only measured nodes
       saved.
     - Each count job prints ``cpu_minutes``. Before stage one was drawn, ``count_low`` took 5.6
       to 8.6 and ``count_high`` 6.7 to 15.3 in three clean-clone runs. See R16 for the runs
       on the extracted stage one.
   * - R12
     - The thick-oxide reset switch may leak 60 to 80 pA at ff_hot against a 60 pA budget.
     - serious
     - Leakage measured first. The thick-oxide switch leaked 127 pA and the thin switch of
       L = 0.15 um 73 pA, so the switch is nfet_01v8 of W/L 4/0.18 (23 pA).
     - ``reset_leakage`` at ff_hot on the macro: 7.5 pA net at 0.575 V in each stage (rows
       ``hold_leak_*``, met); ``droop``: 0.021 and 0.028 step (met).
   * - R13
     - After the 27 C trim, stage one's low-range trip at ss_cold keeps 5.7 mV of overdrive and a
       slow first stage misses the 45 ns window.
     - serious
     - Decision under 35 ns at 5 mV at ss_cold; first stage of at least 10 uA.
     - ``rate_error_20mcps`` at ss_cold (met); ``count_low`` prints each stage's overdrive.
   * - R14
     - V0 moves about 1.4 mV over the supply range.
     - minor
     - V0 budget of 1.5 mV.
     - ``count_low_supply`` and ``count_high_supply`` (met).
   * - C1
     - RANGE changed shortly before CLEAR moves stage two's threshold from 587.5 to 287.5 mV with
       15 steps held, and WE rises although no count was reached.
     - serious
     - Both RANGE muxes are fed by a latch that is open only while CLRI is high.
     - ``range_change``: stage two holds 15 steps in the high range, RANGE goes low, and WE
       stays under 0.2 mV until CLEAR; after the CLEAR stage two counts 12 steps (rows
       ``range_change_*``, met).
   * - C2
     - In the high range at 20 Mcps stage two keeps 1.25 mV of overdrive, and a comparator that
       meets the 5 mV budget can decide too late.
     - serious
     - Decision budgeted at 1.25 mV within 40 ns at ss_cold; a high-range frame at 20 Mcps.
     - ``comparator_decision_1mv25`` (35.7 ns at ss_cold, met) and ``count_high_20mcps`` at tt
       and ss_cold (576, met).
   * - C3
     - Rows with only a maximum pass large negative errors, such as a lost count of -66.
     - serious
     - ``lost_count_40mcps`` and both droop figures are magnitudes, and each droop figure is the
       larger of its stage's two held levels. The model bench prints its trip errors as
       magnitudes too.
     - ``tests/test_levels.py`` (largest magnitude in either order); the ``droop`` deck; the
       ``model`` bench's ``trip_error_stage*_steps``.

Review after the first circuit
------------------------------

The channel as built, and the plan for drawing stage one and for the model, were reviewed once
more by reading the cells, benches and results and working the new parts by hand. The rows
below keep what that review found. Results quote the clean-clone run of ``.ci/run`` on
2026-12-21 unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R15
     - With random arrivals, a pulse that follows a stage-one trip sooner than Done charges stage
       one a twelfth time and the count gains one. Three Poisson frames counted 144 to 146.
     - serious
     - Characterised, not hidden: the window is measured at each corner and recorded, and the
       model's rate record will give the bias from 1 kcps to 40 Mcps.
     - ``make random`` on the extracted stage one, 10 seeded frames a corner: counts 145 to
       148, a mean of 146.6 at tt and 146.3 at ss_cold, with a decision window of 12.4 to
       12.7 ns at tt and 11.2 to 11.5 ns at ss_cold (``doc/random_arrivals.rst``). ``make
       records``: the model's count error from 1 kcps to 40 Mcps at every corner in both
       ranges, +1.9 at tt and +1.6 at ss_cold at 20 Mcps in the low range
       (``doc/model_records.rst``), stated in the datasheet.
   * - R16
     - The high-range count job took 12 to 15 CPU-minutes against 8, and CI 108 of its 120
       CPU-minutes before extraction, the stage-one configuration and the faults.
     - serious
     - Time-step settings compared with the present ones to 0.01 step (none looser passed on
       both netlists); the 50 ns largest step kept; the high range's 20 Mcps frame split into
       ``count_high_rate``.
     - ``doc/simulation_settings.rst``; each count job prints ``cpu_minutes``. In the last
       clean-clone run (commit 21e89e0) ``count_low`` took 8.0 CPU-minutes at tt, every other
       job under 8, and CI 125.7 in 25 minutes (122.6 and 8.5 in the run before it), over the
       budget (open in ``signoff/pending`` with these figures).
   * - R17
     - Taking the wire loads out of the drawn cells for LVS would take them out of stage two and
       the block benches too, so the comparator rows would judge a lighter comparator.
     - serious
     - The block benches simulate wire-loaded views that ``cells/loads.py`` writes from the
       drawn cells' own device lines, with every inner load taken from stage one's extraction.
       Stage two is now drawn, and the channel's benches simulate the macro's extraction.
     - ``tests/test_extracted_loads.py`` fails when a view is out of date. The comparator rows
       on the loaded view: decision 21.9 ns at 5 mV and 35.7 ns at 1.25 mV at ss_cold (met),
       against 18.4 and 29.7 ns on the lighter estimates.
   * - R18
     - A model fed V0, step and offset from the run that defines the transistor trip returns the
       same trip, so its rows pass whatever the model gets wrong.
     - serious
     - Model parameters from block benches, the transistor trip by stepping VREF on the whole
       stage.
     - ``model`` bench: parameters from six block decks, the transistor trip by a bisection
       over VREF on the whole stage, errors 0.022 and 0.023 step at tt (met). The planted
       fault ``we_set_on_steer`` (stage two's WE latch set through STEER) moves stage two's
       transistor trip by one step, to a trip error of 0.93 step, and fails
       ``model_trip_stage2`` (``faults``, passed).
   * - R19
     - A model without the Done latch's window, the reset's release and CLRI's release
       misjudges 13 to 16 % of random frames seed by seed.
     - serious
     - The three timings join the model; frames must agree where every deciding gap lies 1 ns
       from the measured boundary.
     - ``make records``, frames record at tt and ss_cold: all 14 frames whose deciding gaps lie
       at least 1 ns from the measured window count the same in the model; of the six inside
       the margin, listed apart, one differs (``doc/model_records.rst``). The model carries the
       latch window, the reset's and CLRI's release and the comparator's lag in the stage from
       the gates bench.
   * - R20
     - Magic allows no via2 under the capm and no other met3 near it, so a current switch under
       the MIM must bring HOLD out among the logic wires.
     - minor
     - Only the logic (li to metal 2) lies under the MIM; the current switch, reset switch and
       comparator stand along its right edge, joined to the top plate by a met4 run.
     - DRC of stage one: zero violations in KLayout's deck and in Magic's rules (met).
   * - R21
     - Stage one's pulse width is set by the extracted loads on DN, CHARGE and CHARGE_B, and the
       STEER wire's load leaves with stage one's wire loads.
     - minor
     - Stage two is drawn from stage one's parts, and its STEER ends at a copy of PULSE1's gate
       (R30), so both stages' DN, CHARGE, CHARGEB and steering pulse are drawn alike.
     - ``make loads`` on the macro (R30); ``count_low`` and ``count_high`` print both stages'
       steps and margins: 25.00 and 25.02 mV at tt, 0.09 % apart (row ``step_match``, met at
       every corner); ``count_high_typical`` and ``count_high_supply`` (met).
   * - R22
     - The copied HOLD load goes stale when the layout changes, and no row fails until about
       20 fF.
     - minor
     - ``make loads`` reads the macro's extraction and fails when the two stages' HOLD differ by
       more than 8 fF, or their steering nets by more than 2 fF.
     - ``make loads`` in ``make test``; its tests cover both signs, a missing extraction and a
       garbled value. The first such check found the old 20 fF estimate 9 fF off (design
       failure 16).
   * - R23
     - Kit standard cells carry no junction areas and break the match of the steering gates.
     - minor
     - The project's own gates in both stages; one steering-driver cell serves both.
     - LVS of stage one: 130 devices and 15 ports match.
   * - R24
     - A pulse that straddles CLEAR's fall leaves a partial step in stage one.
     - minor
     - Stated in the datasheet.
     - ``doc/datasheet.rst``, Timing. ``make straddle`` on the extracted stage one at tt: SPAD
       high from 20 ns before to 40 ns after a 10 ns CLEAR left 3.91 steps in stage one, and the
       frame then counted 140 pulses. A pulse 2 ns after CLEAR falls counts exactly at every
       corner (``function_corners``, met).
   * - R25
     - Simulation output under ``build/`` was committed.
     - minor
     - Removed; ``build/`` stays ignored.
     - ``git ls-files build`` lists nothing.

Review of the channel macro
---------------------------

The plan for drawing the whole channel as one macro and for its light range was reviewed in the
same way. The two cases below bear on the macro and are built. The cases of the light range
follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R26
     - 128 channels whose VDD and VSS are chained through abutment lift the middle channel's VSS
       by about 59 mV, and the thresholds, referred to the VREF sources' ground, move by 2.4
       steps against a stage that resets to its local VSS.
     - fatal
     - VDD and VSS are full-height met5 stripes, pinned at the top and bottom edges only, so each
       channel takes its supply from the sensor's rails at its own stripes' ends. The datasheet
       bounds the VREF sources' ground at 1.25 mV from each channel's VSS.
     - DRC and LVS of the two-channel cell in ``signoff/channel.toml``, in which the two channels'
       supplies join only through the rails outside the cell (``joined``); the LEF's pins; the
       counts of ``make vref-ground`` in ``doc/vref_ground.rst``.
   * - R30
     - Stacking the comparator over the hold-node switches for a 40 um pitch makes STEER run about
       70 um further than PULSE1, near 0.35 % of pulse width, and only HOLD was to be compared
       between the two stages' layouts.
     - serious
     - STEER ends at a copy of PULSE1's gate placed next to stage two's driver, whose output takes
       PULSE1's route. ``make loads`` compares HOLD and the pairs of R21 in the macro's
       extraction, and the project row ``step_match`` holds the two measured steps within 0.4 %
       at every corner. The macro keeps stage one's floor plan, so its pitch is 70.5 um.
     - ``make loads`` on the macro: HOLD 11.03 and 11.03 fF, DN 2.30 and 2.30 fF, CHARGE 3.12
       and 3.12 fF, CHARGEB 2.59 and 2.59 fF, PULSE1 8.02 and PULSE2 7.99 fF. ``step_match`` in
       the clean-clone CI run of 2026-12-21: 0.091 % (tt), 0.086 % (ss_cold) and 0.150 %
       (ff_hot), met.

Review of the light range
-------------------------

The cases below bear on dim frames, standby and stepped thresholds, and are built.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R27
     - The leakage aim spent about 0.4 step of stage two's margin and named only the reset
       switch, while at tt the PMOS side seemed to dominate and flow in. At 300 cps a 576-count
       frame lasts 1.9 s, and 0.1 pA of inflow lifts stage two by 3.8 steps over it.
     - serious
     - Leakage has a share of 0.1 step. Both sides were measured by device. The reset switch is
       two fingers of 1 um, the bin with the least off current. The tt inflow was mostly the slow
       discharge of the cascode's source node after a step, which is now measured on its own;
       the leakage decks read each level after 15 ms.
     - ``reset_leakage`` rows at 37 C and ff_hot: 11.5 fA (tt), 3.6 fA (ss) and 29.1 fA (ff) at
       37 C against 20 fA, the ff figure pending; 0.97 pA at ff_hot against 1.75 pA.
       ``doc/hold_leakage.rst`` (``make leakage``), where the discharge of 0.58 mV over 20 ms is
       recorded and stands open. The model's hold record at tt, tt_37 and ff_hot and the long
       transistor frames in ``doc/model_records.rst``.
   * - R28
     - Lowering VREF2 below stage two's level sets WE with no pulse, so what stage one holds is
       added and never reported. A VREF1 change mid-frame makes the total depend on when it came.
     - serious
     - The rule (n1 + 1) n2 + j is stated, with n2 of 10 or more for 10 %, and VREF1 is kept
       within a frame. The model retimes a decision as VREF settles through its source.
     - ``threshold_step`` at every corner: WE 31 to 35 ns after VREF2L falls to 5.5 steps with 6
       held (limit 60 ns), WE low at 6.5 steps, 36 counts at 4.5 and 5.5 steps, 4 at 0.5 and 1.5
       steps. ``make model`` runs the same cases. The fault ``we_set_in_pulse.patch`` fails
       ``threshold_step_we``.
   * - R29
     - With IBIAS removed, a comparator's output is left to mismatch and leakage and may rest
       high, setting WE with no count, also while the bias settles after IBIAS returns.
     - serious
     - CLEAR is held high from before IBIAS is removed until 2 us after it returns, so CLRI holds
       WE and Done low and both resets on.
     - ``standby`` at every corner: WE at most 0.55 mV against 0.2 V, no gate input off its
       rails, 2.9 uA (tt) and 4.9 uA (ff_hot) against 7.7 uA, 144 counts after a wait of 0.75 us
       (tt) and 0.5 us (ss_cold) against 2 us.
   * - R31
     - A transistor frame at 16 us a pulse with a 200 ns to 2 us largest time step lost 25 of 169
       pulses of ngspice PULSE sources, and the frame read 169. With PWL sources and a 2 us step,
       WE was set once in a single 1 ns step with stage two's comparator still low.
     - minor
     - Long frames use one PWL source, check every pulse at the SPAD pin and check that WE
       follows the comparator. The PWL keeps points every 20 ns for 300 ns after each pulse, so
       each decision runs at the count benches' step, and ``gmin=1e-15`` is set.
     - ``long_frame_check`` of ``make long-frames``: the 2 us step, abstol 1e-12 and gmin 1e-16
       each move the held levels of a 30-pulse frame by under 0.001 step against the count
       benches' settings at ff_hot and tt_37. The long frames in ``doc/model_records.rst``.
   * - R38
     - With VREF1 at half a step and stage one holding a step, CLRI held well past CLEAR's fall;
       a pulse 2 ns after it was not counted.
     - minor
     - First pulse about 190 ns after CLEAR.
     - Datasheet, Stepped thresholds.
