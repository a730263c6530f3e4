Crossings
=========

The three sign-off corners pair slow transistors with cold, low supply and high passives, and
fast transistors with hot, high supply and low passives. The specification's ranges also allow
the crossings below, so each block's shortest bench was run once at each of them with ``make
crossings`` (``signoff run corners/crossings.toml --only spec``). The configuration holds the
same limits as the channel's rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

Every figure comes from ``signoff run corners/crossings.toml --only spec -v -j 2``, the command
line of ``make crossings`` with two jobs, run on 2026-12-21 (log ``build/crossings.log``, 346
s). The channel's benches, ``reset_leakage``, ``range_change`` and ``channel_frame``, simulate
the flat extraction of the drawn channel macro (``build/gds/counter.gds``, extracted by Magic
with its wiring capacitance). The block benches ``bias_headroom`` and ``comparator_block``
simulate the bias block's schematic and the wire-loaded views of the comparator and the current
switch, as before. ``channel_frame`` (``benches/channel_frame.py``) replaces the stage-one cycle
of the earlier record, which ran on stage one's extraction alone. This run was made before the
count benches took ``abstol=1e-10``, so ``channel_frame`` ran with ``klu method=gear trtol=1``
at the default abstol of 1 pA.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - slow_cold
     - fast_hot_low_supply
     - slow_passives_low
     - fast_passives_high
   * - ``bias_headroom`` main device VSD margin (mV)
     - at least 50
     - 236.7
     - 322.7
     - 236.7
     - 370.2
   * - ``bias_headroom`` IBIAS pin (V)
     - at least 0.3
     - 0.667
     - 0.949
     - 0.667
     - 1.307
   * - ``bias_headroom`` IBIAS pin below VDD - 0.5 V (mV)
     - at least 0
     - 453.3
     - 171.3
     - 453.3
     - 172.6
   * - ``bias_headroom`` cascode VSD margin (mV)
     - at least 0
     - 358.5
     - 71.2
     - 358.5
     - 419.6
   * - ``bias_headroom`` output change, HOLD 0 to 0.65 V (ppm)
     - -5000 to 5000
     - -552
     - -420
     - -552
     - -279
   * - ``comparator_block`` decision at 5 mV (ns)
     - at most 35
     - 21.9
     - 18.7
     - 21.9
     - 18.1
   * - ``comparator_block`` decision at 1.25 mV (ns)
     - at most 40
     - 35.7
     - 29.1
     - 35.7
     - 28.5
   * - ``comparator_block`` recovery (ns)
     - at most 6
     - 4.85
     - 4.50
     - 4.85
     - 5.12
   * - ``comparator_block`` tail current (uA)
     - at least 10
     - 12.4
     - 15.3
     - 12.4
     - 15.7
   * - ``comparator_block`` tail VSD margin (mV)
     - at least 0
     - 13.7
     - 190.4
     - 13.7
     - 493.8
   * - ``reset_leakage`` stage one at 0.575 V (pA)
     - -80 to 80
     - -0.19
     - 7.52
     - -0.19
     - 7.48
   * - ``reset_leakage`` stage two at 0.575 V (pA)
     - -80 to 80
     - -0.19
     - 7.52
     - -0.19
     - 7.48
   * - ``range_change`` highest WE before CLEAR (mV)
     - at most 200
     - 0.002
     - 0.05
     - 0.002
     - 0.08
   * - ``range_change`` held level after 15 steps (mV)
     - 300 to 500
     - 340
     - 424
     - 428
     - 339
   * - ``channel_frame`` pulses from CLEAR to WE, 20 Mcps
     - 144
     - 144
     - 144
     - 144
     - 144

Every block works at every crossing and all 17 rows are met. The comparator is slowest at the
slow crossings, where it decides at 1.25 mV of overdrive in 35.7 ns against 40 ns. The
cascode's headroom is smallest fast and hot at 1.62 V (71 mV), where the cascode's threshold is
lowest. The one-step rows of ``reset_leakage`` (HOLD at 0.025 V) read -0.050 to 1.14 pA for
stage one and -0.043 to 1.14 pA for stage two.

``channel_frame`` trims IBIAS at 1.8 V and 27 C of each crossing's process and passives, to
5.534 uA at slow_cold, 4.394 uA at fast_hot_low_supply, 4.385 uA at slow_passives_low and
5.548 uA at fast_passives_high, so the trim follows the hold capacitor more than the process.
It then counts exactly 144 at every crossing on the whole macro.

Stage two's leakage at the fast crossings fell from 17.6 and 17.5 pA in the earlier record to
7.52 and 7.48 pA, the same as stage one's. Stage two is now its extraction, in which the reset
switch (W/L 4/0.18) is drawn as two fingers of 2 um around HOLD, as in stage one, where the
earlier record simulated the schematic's single 4 um finger. The kit models the two widths with
different bins, and a lone device at the fast_hot_low_supply crossing with its drain at 0.575 V
leaks 7.9 pA as two 2 um fingers against 16.9 pA as one 4 um finger with the same junctions.

The bias and comparator figures are those of the earlier record, because those benches still
simulate the same schematic and wire-loaded views. The held levels of the range bench moved by
under 1 mV (0.04 step). The highest WE before CLEAR fell from 0.04 to 0.14 mV to 0.002 to
0.08 mV, and all of these are far below the 200 mV limit.

The range bench also counts the untrimmed stage two's steps to WE after the CLEAR. That count
read 13, 11, 11 and 13 steps at the four crossings, as in the earlier record. The bench runs at
5.0 uA without a trim, so its step is 25 mV at the typical corner only, and the count follows
the untrimmed step elsewhere. The channel's configuration holds that row at the typical corner
alone, and the crossings configuration leaves it out. The trimmed count of the whole channel
(``channel_frame``) is exact at every crossing.
