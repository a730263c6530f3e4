Model records
=============

The real-number model under ``model/`` describes each stage by its hold node, its comparator and
its logic. The hold node takes a step that depends on the held voltage, starts from the reset
level V0 and leaks, and the comparator adds its offset and a decision delay that depends on the
overdrive. Stage one adds the Done latch, the steering gates, the reset release and CLRI. The
model bench (``benches/model.py``) measures these parameters on transistor block decks at each
corner and writes them as a package, ``parameters_<corner>.sv``. A frame costs milliseconds in
Icarus instead of minutes in ngspice, so the model carries the records that are too long for
transistors:

- the count error against mean rate with random arrivals, from 1 kcps to 40 Mcps,
- the count against hold time at ff_hot, with slow periodic light,
- the seeded random-arrival frames of ``make random``, compared with their transistor counts.

Running the records
-------------------

You make the packages once for every version of the model and its bench, then run the records.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make model-parameters``
     - ``signoff run corners/model.toml --only spec -v``, the model bench at tt, ss_cold and
       ff_hot, about 10 CPU-minutes a corner. Its log is ``build/model-parameters.log``.
   * - ``make records``
     - ``benches/model_records.py`` with ``rate``, ``hold`` and ``frames`` in turn. Each writes
       its CSV under ``build/records/`` and its log beside it, and the target fails when any of
       them fails.

The records read each corner's package from ``build/signoff/model/spec/model/<corner>/`` and,
where that is absent, from ``build/signoff/counter/spec/model/<corner>/``, which a CI run leaves.
A record fails when it finds neither. A package must come from the same version of the model
and its bench as the sources in ``model/``. A package that lacks a parameter fails to compile,
but one with stale values does not, so run ``make model-parameters`` again after every change
to either.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``rate.csv``
     - ``corner,range,rate_cps,frames,mean_error,std_error``, one row for each rate at which
       every frame reached WE
   * - ``rate_unfinished.csv``
     - The rates at which some frame did not reach WE, with the number of such frames
   * - ``hold.csv``
     - The count at each period of the hold sweep and its refinement
   * - ``frames.csv``
     - Each transistor frame with its model count, its deciding gaps' distance from the
       boundary, and whether it agrees

Frames testbench
----------------

``model/frames_tb.sv`` drives the ``counter`` top from a frame file named by ``+frames=FILE``.
Each frame is a ``frame`` line, its SPAD rise times and an ``end`` line.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``frame 0`` or ``frame 1``
     - Starts a frame in the low (RANGE low) or high range
   * - ``437.209``
     - A SPAD rise (50 % point) in ns after CLEAR's fall, at least 12 ns after the last one
   * - ``end``
     - Closes the frame

Before each frame the testbench waits until the last pulse has ended, waits 20 ns more and
asserts CLEAR for 10 ns. It then drives a 10 ns pulse at each rise until WE is seen, or waits
2 us after the last pulse for a late WE. The count is the number of rises that came before WE's
rise. The testbench prints one line for each DONE1 rise and a closing line for each frame, and
``+levels`` adds HOLD1 1.5 ns after each pulse's fall.

.. list-table::
   :header-rows: 1

   * - Output line
     - Meaning
   * - ``done1 F T``
     - DONE1 rose in frame F at T ns after CLEAR's fall
   * - ``level F P V``
     - HOLD1 was V volts 1.5 ns after pulse P fell
   * - ``frame F range R supplied S driven D count C we T``
     - Frame F counted C, with WE at T ns, or ``none`` for both when WE never rose
   * - ``frames N``
     - The file held N frames

A missing or unreadable file, a line that is neither a rise nor a marker, rises closer than
12 ns, a frame without rises or without its ``end``, an empty file, and an unknown or set WE or
DONE1 at a frame's first pulse each stop the run with ``$fatal``, which exits non-zero. The
reader in ``countbench/records.py`` fails as well on output it does not recognise or on a frame
count that differs from the file's.

Model parameters
----------------

The packages of these records come from ``make model-parameters`` on 2026-12-21 (started 08:20
UTC), on the model and bench of this version, with the comparator's lag in the stage
(``T_LAG``), the switch driven through a copy of stage one's SPAD buffer, and the droop that
decays towards its rest level. Each stage's trip in the model lay within 0.06 step of the same
stage on transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error, stage one
     - Trip error, stage two
     - Comparator lag in the stage, stage one and two
     - CPU-minutes
   * - tt
     - 0.022 step
     - 0.023 step
     - 3.30 and 1.26 ns
     - 5.7
   * - ss_cold
     - 0.011 step
     - 0.056 step
     - 2.45 and 1.02 ns
     - 8.4
   * - ff_hot
     - 0.000 step
     - 0.045 step
     - 4.72 and 1.77 ns
     - 7.4

The lag is how much later the comparator rises in the stage than the comparator alone predicts,
on each stage's first step in the gates bench. It holds the delay of the gates in front of the
current switch and the comparator's heavier load and busier bias lines in the stage.

Count error against rate
------------------------

Each frame draws photon arrivals from a Poisson process of the given mean rate through a
non-paralysable front end. A photon within 12.5 ns of the last pulse's rise is lost, which is
the 10 ns dead time, the 0.5 ns fall and the 2 ns least low time of the SPAD pin. The first
photon follows 400 ns after CLEAR's fall at the earliest, as in the transistor benches. Every
rate has 40 frames with fixed seeds (10000 plus 100 times the rate's index plus the frame's),
the same seeds at every corner and in both ranges. Each frame is supplied five times the
nominal count, 720 or 2880 pulses. The error is the count less 144 (576).

The table gives the mean error of the 40 frames with their standard deviation in brackets.
Where frames did not reach WE within the supplied pulses, it gives their number instead, and
the rate is left out of ``rate.csv``.

=========  =============  ===============  =============  ==============  ==============  ===============
Mean rate  tt low         tt high          ss_cold low    ss_cold high    ff_hot low      ff_hot high
=========  =============  ===============  =============  ==============  ==============  ===============
1 kcps     +0.00 (0.00)   -24.00 (0.00)    -0.60 (2.65)   -48.00 (0.00)   no WE in 40     no WE in 40
2.6 kcps   +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   -24.00 (0.00)   no WE in 30     no WE in 40
6.9 kcps   +0.03 (0.16)   +0.00 (0.00)     +0.03 (0.16)   +0.00 (0.00)    +51.62 (7.32)   no WE in 40
18 kcps    +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   +0.00 (0.00)    +13.50 (4.02)   +283.20 (18.98)
47 kcps    +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   +0.00 (0.00)    +7.20 (5.95)    +75.00 (8.04)
120 kcps   +0.00 (0.00)   +0.03 (0.16)     +0.00 (0.00)   +0.03 (0.16)    +0.00 (0.00)    +24.02 (0.16)
330 kcps   +0.03 (0.16)   +0.10 (0.30)     +0.03 (0.16)   +0.10 (0.30)    +0.03 (0.16)    +0.12 (0.33)
860 kcps   +0.07 (0.27)   +0.23 (0.48)     +0.05 (0.22)   +0.23 (0.48)    +0.07 (0.27)    +0.23 (0.48)
2.3 Mcps   +0.15 (0.36)   +0.40 (0.55)     +0.10 (0.30)   +0.40 (0.55)    +0.17 (0.38)    +0.60 (0.67)
5.9 Mcps   +0.57 (0.64)   +1.35 (1.17)     +0.45 (0.60)   +1.35 (1.17)    +0.75 (0.95)    +1.60 (1.19)
15 Mcps    +1.77 (1.23)   +3.17 (1.68)     +1.50 (1.11)   +3.15 (1.66)    +2.08 (1.25)    +4.40 (1.82)
20 Mcps    +1.93 (1.46)   +4.12 (1.96)     +1.55 (1.26)   +4.08 (2.04)    +2.40 (1.71)    +5.00 (1.92)
40 Mcps    +4.20 (1.76)   +7.45 (2.82)     +3.75 (1.66)   +7.55 (2.81)    +4.95 (1.63)    +9.00 (2.73)
=========  =============  ===============  =============  ==============  ==============  ===============

This record was made by ``make records`` (``python3 benches/model_records.py rate``) on
2026-12-21, after the packages above.

From about 1 Mcps up the error grows with the rate, because a pulse that arrives inside the
decision window after a stage-one trip is taken by stage one once more. At 20 Mcps in the low
range the model gives +1.93 at tt and +1.55 at ss_cold over its 40 frames. On the ten seeds of
``make random`` the model's mean counts are 146.4 at tt and 146.3 at ss_cold, against 146.6 and
146.3 on transistors (see the frames below).

At ff_hot the hold leakage sets the low end. Stage two holds its level for the whole frame and
leaks 4.4 pA near 0 V and 17.4 pA at the high-range top, 2.5 to 9.7 mV per ms. At 1 kcps a
stage-one cycle of 12 pulses lasts 12 ms on average, in which stage two droops by more than the
step it gains, so no frame reaches WE. Between 6.9 and 47 kcps the frames count high, and the
high range, whose frames are four times longer, is hit first.

At tt and ss_cold the model's leakage is a net inflow of 0.1 to 0.2 pA, so over the 0.14 s and
0.58 s frames at 1 kcps stage two rises by one or two steps and WE comes 12, 24 or 48 pulses
early. No transistor frame of that length was run to check it.

Count against hold time
-----------------------

This record drives periodic pulses at ff_hot in both ranges, first at 41 periods from 100 ns to
10 ms (eight a decade), then at 24 periods between the longest period that still counted
exactly and the first that did not. Each frame is supplied five times the nominal count.

.. list-table::
   :header-rows: 1

   * - Range
     - Longest exact period
     - Frame at that period
     - First period that is off
     - Count there
   * - Low
     - 20.89 us (47.9 kcps)
     - 3.01 ms
     - 21.13 us (47.3 kcps)
     - 156
   * - High
     - 3.24 us (309 kcps)
     - 1.86 ms
     - 3.27 us (305 kcps)
     - 600

The first error is a whole stage-one cycle more, 12 pulses in the low range and 24 in the high
range. Stage two trips half a step below its last step, and it holds its level through the whole
frame, so once its droop over the frame passes half a step it needs one more step. Stage one
holds its level for one cycle only and loses nothing at these periods. The count stays exact
for frames of up to about 3.0 ms in the low range and 1.9 ms in the high range at ff_hot.

=======  =====  =====
Period   Low    High
=======  =====  =====
100 ns   144    576
3.16 us  144    576
4.22 us  144    600
10 us    144    600
17.8 us  144    648
23.7 us  156    672
56.2 us  156    864
100 us   180    1872
133 us   192    no WE
316 us   408    no WE
422 us   no WE  no WE
=======  =====  =====

The record was made by ``make records`` (``python3 benches/model_records.py hold``) on
2026-12-21.

The model's droop decays towards the level at which the leakage is zero, so a long hold cannot
overshoot it. An earlier version moved the level along a straight line at each event, and at
holds beyond 4 ms it gave counts below nominal that no circuit can give. Those points are gone
in this run.

The model's leakage at ff_hot droops stage one and stage two by 0.033 and 0.077 step over 200 us
at the high-range top, against 0.020 and 0.061 step in the channel's droop figures on
transistors, so these limits lean to the short side.

Transistor frames
-----------------

This record runs the ten seeded frames of ``make random`` (seeds 2001 to 2010, 170 pulses at a
mean 20 Mcps, low range) in the model at tt and ss_cold, and compares each count with the
transistor count of the ``make random`` run of 2026-12-21. The transistor counts and decision
windows are the figures that ``benches/random_frames.py`` printed in that run, and the mean
count in its ``values.csv`` must match them.

For each stage-one trip in the model, the deciding gap runs from the tripping pulse's fall
(its rise plus 10 ns) to the next pulse's rise. The tripping pulse is the first pulse whose
HOLD1 level 1.5 ns after its fall lies above VREF1L, as in the transistor bench, and each trip
must be followed by its own DONE1 rise. The boundary is the transistor decision window, from
the tripping pulse's fall to Done's rise, 12.52 ns at tt and 11.28 ns at ss_cold. A frame whose
deciding gaps all lie at least 1 ns from the boundary must count the same in the model as on
transistors, and a frame with a gap inside that margin is listed apart.

====  =======  ===========  =====  ============  ===================  =====  =============
Seed  Corner   Transistors  Model  Shortest gap  Nearest to boundary  Agree  Inside margin
====  =======  ===========  =====  ============  ===================  =====  =============
2001  tt       148          146    7.04 ns       0.98 ns              no     yes
2002  tt       147          147    4.32 ns       3.25 ns              yes    no
2003  tt       147          147    2.61 ns       2.84 ns              yes    no
2004  tt       145          145    5.34 ns       0.38 ns              yes    yes
2005  tt       148          148    2.51 ns       1.36 ns              yes    no
2006  tt       145          145    9.66 ns       2.86 ns              yes    no
2007  tt       145          145    4.71 ns       4.10 ns              yes    no
2008  tt       145          145    6.54 ns       5.62 ns              yes    no
2009  tt       148          148    2.72 ns       0.89 ns              yes    yes
2010  tt       148          148    4.65 ns       3.32 ns              yes    no
2001  ss_cold  146          146    7.04 ns       0.26 ns              yes    yes
2002  ss_cold  147          147    4.32 ns       2.01 ns              yes    no
2003  ss_cold  147          147    2.61 ns       4.08 ns              yes    no
2004  ss_cold  145          145    5.34 ns       1.62 ns              yes    no
2005  ss_cold  148          148    4.99 ns       0.12 ns              yes    yes
2006  ss_cold  145          145    9.66 ns       1.62 ns              yes    no
2007  ss_cold  145          145    4.71 ns       5.34 ns              yes    no
2008  ss_cold  145          145    6.54 ns       4.74 ns              yes    no
2009  ss_cold  147          147    2.72 ns       0.03 ns              yes    yes
2010  ss_cold  148          148    4.65 ns       2.08 ns              yes    no
====  =======  ===========  =====  ============  ===================  =====  =============

The record was made by ``make records`` (``python3 benches/model_records.py frames``) on
2026-12-21.

Nineteen of the 20 frames agree, and all 14 frames whose deciding gaps lie at least 1 ns from
the boundary count the same in the model as on transistors. Of the six frames with a gap inside
the margin, one differs: seed 2001 at tt counts 148 on transistors and 146 in the model, with a
deciding gap 0.98 ns from the boundary. The model's own decision window, from the tripping
pulse's fall to DONE1's rise on trips with no pulse before it, is 12.34 ns at tt and 11.51 ns
at ss_cold, against 12.52 and 11.28 ns on transistors. The mean count of the ten frames is
146.4 at tt and 146.3 at ss_cold in the model, against 146.6 and 146.3 on transistors.

An earlier model, without the comparator's lag in the stage and with the switch driven without
the SPAD buffer, had a window 4.1 to 4.3 ns shorter than the transistors', and five frames
outside the margin counted fewer.

What was not run
----------------

- The transistor frames at ff_hot, since ``make random`` runs tt and ss_cold only, and any
  transistor frame in the high range.
- The hold record at tt and ss_cold.
- A transistor check of the rate record away from 20 Mcps, or of the hold record.
