Crossings
=========

The three sign-off corners pair slow transistors with cold, low supply and high passives, and
fast transistors with hot, high supply and low passives. The specification's ranges also allow
the crossings below, so each block's shortest bench was run once at each of them, on the drawn
and extracted stage one, with ``make crossings`` (``signoff run corners/crossings.toml --only
spec``). The configuration holds the same limits as the channel's rows.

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

Every figure comes from run 2 of ``make crossings`` on 2026-12-21, on the final circuits. Stage
one is its extraction, and the bias, comparator and current switch blocks are their wire-loaded
views. Run 1, made before stage two took its extracted latch loads, gave the same figures to
0.1 % apart from the WE levels of the range bench, which are all under 0.2 mV in both runs.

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
     - -0.20
     - 7.52
     - -0.20
     - 7.47
   * - ``reset_leakage`` stage two at 0.575 V (pA)
     - -80 to 80
     - -0.22
     - 17.6
     - -0.22
     - 17.5
   * - ``range_change`` highest WE before CLEAR (mV)
     - at most 200
     - 0.04
     - 0.09
     - 0.04
     - 0.14
   * - ``range_change`` held level after 15 steps (mV)
     - 300 to 500
     - 340
     - 424
     - 427
     - 339
   * - ``stage1_cycle`` pulses to the second Done
     - 23
     - 23
     - 23
     - 23
     - 23

Every block works at every crossing and every row is met. The comparator is slowest at the slow
crossings, where it decides at 1.25 mV of overdrive in 35.7 ns against 40 ns. The cascode's
headroom is smallest fast and hot at 1.62 V (71 mV), where the cascode's threshold is lowest.

The range bench also counts the untrimmed stage two's steps to WE after the CLEAR. In run 1
that count read 13, 11, 11 and 13 steps at the four crossings. The bench runs at 5.0 uA without a trim, so
its step is 25 mV at the typical corner only, and the count follows the untrimmed step
elsewhere. The channel's configuration holds that row at the typical corner alone, and the
crossings configuration leaves it out. The trimmed counts of stage one (``stage1_cycle``) are
exact at every crossing.
