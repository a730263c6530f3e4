Simulation settings
===================

The count benches integrate with Gear's method at ``trtol=1`` and ngspice's default tolerances,
with KLU, and take a time step of at most 20 ns. A SPAD edge costs about 35 time points in its
first nanosecond, so a pulse costs about 100 points and 0.6 to 0.7 CPU-seconds, and the
high-range frames of 576 pulses set the CPU time of the count jobs.

A setting may replace these only where it moves no held level by more than 0.01 step at tt. Each
comparison runs 40 pulses at 20 Mcps into a channel at 4.96 uA, low range, and reads both stages'
held levels 2 ns before every next pulse, against the same run with the present settings.

Results
-------

The first column comes from ``make settings`` (``benches/step_settings.py`` through
``signoff run corners/settings.toml``) on the extracted stage one, 2026-12-21. The second comes
from the same frame and settings on stage one's schematic, run earlier in the same session by a
script outside the project, before stage one was drawn. CPU times were taken while other
simulations shared the machine, so only their ratios mean much.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points, extracted
     - CPU, extracted
     - Worst change, extracted (step)
     - Worst change, schematic (step)
     - Kept
   * - present (reference), largest step 20 ns
     - 4635
     - 40 s
     -
     -
     - yes
   * - largest step 50 ns
     - 4538
     - 46 s
     - 0.0003
     - 0.0001
     - no, see below
   * - ``reltol=3e-4``
     - 6796
     - 52 s
     - 0.0025
     - 0.0036
     - no, slower
   * - ``reltol=2e-3``
     - 3574
     - 29 s
     - 0.0036
     - 0.103
     - no
   * - ``reltol=5e-3``
     - 2521
     - 23 s
     - 0.056
     - 0.052
     - no
   * - ``trtol=2``
     - 3585
     - 28 s
     - 0.0045
     - 0.102
     - no
   * - trapezoidal integration
     - 3346
     - 30 s
     - 0.0013
     - 0.059
     - no
   * - ``chgtol=1e-13``
     - 2026
     - 18 s
     - 0.37
     - 0.22
     - no
   * - ``abstol=1e-9``
     - 4515
     - 37 s
     - 0.0003
     - 0.0001
     - no, saves no points

The present settings are converged. A three times tighter ``reltol`` moves no level by more than
0.004 step. The settings that save 30 to 40 % of the points do not fail evenly. Their error comes
as jumps of about 0.7 mV on single pulses, where a coarse step lands on a steering edge, and such
jumps added up to 0.10 step over eleven pulses of the schematic while the extraction happened
to escape them in these 40 pulses. Trapezoidal integration and ``trtol=2`` also let the WE latch
flip in one time step in earlier runs (design failure 12). None of them is used.

The ``make settings`` run compared the settings against a 50 ns largest step, which was used
for a while. It moves no held level, but in the first clean-clone run on the extracted stage
one it let stage two's WE latch flip numerically at ff_hot (design failure 19), so the count
benches went back to 20 ns, and the numbers above are read against either step alike. The
saving that was kept is in the jobs: the high range's 20 Mcps frame runs as a job of its own,
``count_high_rate``, so the 5 Mcps and the 20 Mcps frames of 576 pulses each take one job, and
the trip deck ramps its thresholds four times faster (design failure 18).

On the macro's extraction, the count benches and the trip and RANGE-change decks run at
``abstol`` of 1e-10 in place of 1 pA, because some runs at 1 pA stalled for an hour without any
cause in the circuit (design failure 32). The table above shows that even 1e-9 moves no level by
more than 0.0003 step, and ``count_low`` at tt moved its steps and margins by under 0.001 step.
