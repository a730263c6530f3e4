VREF ground
===========

Each stage compares its hold node, which resets to the channel's own VSS, with a VREF level that
is referred to the ground of the VREF sources. Any difference between that ground and the
channel's VSS therefore moves every threshold by the same amount. The exact-count margin of a
stage is half a step, and the other budgets already take all of it except 0.05 step.

Rule
----

The ground of the VREF sources must stay within 1.25 mV (0.05 step) of each channel's VSS, on
either side. To keep it there, every channel must take its supply from the rails at the ends of
its own VDD and VSS stripes. Never chain a channel's supply through its neighbours, because each
channel draws about 77 uA from VSS. Chained along a 5 um metal 3 line, 128 channels would lift
the middle channel's VSS by about 59 mV, 2.4 steps of threshold. The VREF buses carry no DC
current, so their own drop does not count against the rule.

Counts
------

The channel was counted with the VREF sources' ground 1.25 mV below and 1.25 mV above its VSS,
with ``signoff run corners/vref_ground.toml --only spec -v -j 2`` (``make vref-ground``,
``benches/vref_ground.py``) on 2026-12-21 (log ``build/vref_ground.log``, 578 s). Each bench
trims IBIAS at 1.8 V and 27 C with the sources' ground at VSS, which gave 4.950 uA, and then
runs one 20 Mcps frame with the ground below VSS and one with it above, each stopped at WE. The
frames ran with the count benches' options, ``klu method=gear trtol=1 abstol=1e-10``. Every
frame simulates the flat extraction of the drawn channel macro (``build/gds/counter.gds``).

.. list-table::
   :header-rows: 1

   * - Range
     - Sources' ground
     - Count
     - Required
     - Result
     - CPU-minutes of the bench
   * - Low
     - 1.25 mV below VSS
     - 144
     - 144
     - met
     - 3.2
   * - Low
     - 1.25 mV above VSS
     - 144
     - 144
     - met
     - 3.2
   * - High
     - 1.25 mV below VSS
     - 576
     - 576
     - met
     - 9.5
   * - High
     - 1.25 mV above VSS
     - 576
     - 576
     - met
     - 9.5

The CPU-minutes cover the trim and both frames of a range. All four counts are exact, so the
1.25 mV bound holds at the typical corner.

What was not run
----------------

- The ss_cold and ff_hot corners and the supply ends of 1.62 and 1.98 V, since the
  configuration holds tt alone.
- Offsets larger than 1.25 mV, so the run does not show how much margin remains beyond the rule.
- Frames at other rates and the mismatch samples of the ``trip`` bench with the ground moved.
- The supply drop along a row of channels itself. No bench simulates several macros on shared
  rails, so the rule for the supply connection rests on the estimate above, not on a run.
