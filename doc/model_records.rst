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

The packages of these records come from ``make model-parameters`` on 2026-12-21. Each stage's
trip in the model lay within 0.08 step of the same stage on transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error, stage one
     - Trip error, stage two
     - CPU-minutes
   * - tt
     - 0.061 step
     - 0.017 step
     - 8.2
   * - ss_cold
     - 0.078 step
     - 0.028 step
     - 10.9
   * - ff_hot
     - 0.034 step
     - 0.034 step
     - 9.5

The run ended ``SIGNOFF FAIL`` with "a run that judges nothing fails", because both rows of
``corners/model.toml`` are stretch rows. The bench itself passed at every corner and wrote every
package.

The records below ran on the model and bench of commit f1a5677, before a stage lag term
(``T_LAG``) was added to the comparator. The packages of that run carry no ``T_LAG``, so they no
longer compile with the present sources. A second ``make records`` on the same day failed to
compile the model for that reason, and the records have not been run on the present model. They
must be run again, after ``make model-parameters``, before they describe it.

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

=========  ============  =============  ============  =============  =============  ===============
Mean rate  tt low        tt high        ss_cold low   ss_cold high   ff_hot low     ff_hot high
=========  ============  =============  ============  =============  =============  ===============
1 kcps     +0.00 (0.00)  -24.00 (0.00)  -9.00 (5.26)  -48.00 (0.00)  no WE in 40    no WE in 40
2.6 kcps   +0.00 (0.00)  +0.00 (0.00)   +0.00 (0.00)  -24.00 (0.00)  no WE in 36    no WE in 40
6.9 kcps   +0.00 (0.00)  +0.00 (0.00)   +0.00 (0.00)  +0.00 (0.00)   +51.62 (7.32)  no WE in 40
18 kcps    +0.00 (0.00)  +0.00 (0.00)   +0.00 (0.00)  +0.00 (0.00)   +13.20 (3.65)  +283.20 (18.98)
47 kcps    +0.00 (0.00)  +0.00 (0.00)   +0.00 (0.00)  +0.00 (0.00)   +3.30 (5.43)   +72.60 (3.79)
120 kcps   +0.00 (0.00)  +0.03 (0.16)   +0.00 (0.00)  +0.03 (0.16)   +0.00 (0.00)   +24.02 (0.16)
330 kcps   +0.03 (0.16)  +0.05 (0.22)   +0.00 (0.00)  +0.00 (0.00)   +0.03 (0.16)   +0.07 (0.27)
860 kcps   +0.05 (0.22)  +0.03 (0.16)   +0.00 (0.00)  +0.03 (0.16)   +0.05 (0.22)   +0.17 (0.45)
2.3 Mcps   +0.05 (0.22)  +0.23 (0.42)   +0.03 (0.16)  +0.20 (0.41)   +0.10 (0.30)   +0.30 (0.46)
5.9 Mcps   +0.30 (0.46)  +0.60 (0.87)   +0.20 (0.41)  +0.30 (0.61)   +0.38 (0.54)   +0.82 (0.98)
15 Mcps    +0.78 (0.73)  +1.70 (1.22)   +0.72 (0.72)  +1.05 (0.88)   +1.18 (0.90)   +2.20 (1.36)
20 Mcps    +0.97 (0.97)  +1.80 (1.34)   +0.68 (0.80)  +1.05 (1.01)   +1.30 (1.07)   +2.60 (1.41)
40 Mcps    +2.35 (1.53)  +3.62 (2.14)   +1.40 (1.17)  +2.00 (1.18)   +2.95 (1.57)   +5.00 (2.61)
=========  ============  =============  ============  =============  =============  ===============

This record was made by ``python3 benches/model_records.py rate``, the first step of
``make records``, on 2026-12-21.

From about 1 Mcps up the error grows with the rate, because a pulse that arrives inside the
decision window after a stage-one trip is taken by stage one once more. The model's window is
shorter than the transistors' (see the frames below), so at 20 Mcps in the low range the model
gives +0.97 at tt and +0.68 at ss_cold, against +2.6 and +2.3 in the transistor frames.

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
     - 22.39 us (44.7 kcps)
     - 3.22 ms
     - 22.65 us (44.2 kcps)
     - 156
   * - High
     - 3.80 us (263 kcps)
     - 2.19 ms
     - 3.85 us (260 kcps)
     - 600

The first count lost is a whole stage-one cycle, 12 pulses in the low range and 24 in the high
range. Stage two trips half a step below its last step, and it holds its level through the whole
frame, so once its droop over the frame passes half a step it needs one more step. Stage one
holds its level for one cycle only and loses nothing at these periods. The count stays exact
for frames of up to about 3.2 ms in the low range and 2.2 ms in the high range at ff_hot.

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
100 us   180    1992
133 us   192    no WE
316 us   432    no WE
422 us   no WE  no WE
=======  =====  =====

The record was made by ``python3 benches/model_records.py hold`` in ``make records`` on
2026-12-21.

Beyond 4 ms some frames count below nominal (327 and 128 in the high range at 4.2 and 5.6 ms, 56
in the low range at 10 ms). These points are an artifact of the model and are kept in
``hold.csv`` only as a record. The model moves a held level once per event along a straight
leakage line, and when stage two waits more than about twice its leakage time constant
(2 x 76 ms at ff_hot) between steps, each update overshoots and the level swings with growing
size until the comparator trips.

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
2001  tt       148          145    7.04 ns       0.98 ns              no     yes
2002  tt       147          146    4.32 ns       1.15 ns              no     no
2003  tt       147          147    2.61 ns       2.84 ns              yes    no
2004  tt       145          145    5.34 ns       0.38 ns              yes    yes
2005  tt       148          146    4.84 ns       1.36 ns              no     no
2006  tt       145          145    4.67 ns       2.86 ns              yes    no
2007  tt       145          145    4.71 ns       4.10 ns              yes    no
2008  tt       145          145    6.54 ns       5.62 ns              yes    no
2009  tt       148          147    2.72 ns       0.89 ns              no     yes
2010  tt       148          147    4.65 ns       3.32 ns              no     no
2001  ss_cold  146          144    7.04 ns       0.26 ns              no     yes
2002  ss_cold  147          145    4.32 ns       0.09 ns              no     yes
2003  ss_cold  147          147    2.61 ns       4.08 ns              yes    no
2004  ss_cold  145          145    5.34 ns       1.62 ns              yes    no
2005  ss_cold  148          146    4.84 ns       0.12 ns              no     yes
2006  ss_cold  145          145    4.67 ns       1.62 ns              yes    no
2007  ss_cold  145          145    4.71 ns       5.34 ns              yes    no
2008  ss_cold  145          144    6.54 ns       4.74 ns              no     no
2009  ss_cold  147          146    2.72 ns       0.03 ns              no     yes
2010  ss_cold  148          145    4.65 ns       2.57 ns              no     no
====  =======  ===========  =====  ============  ===================  =====  =============

The record was made by ``python3 benches/model_records.py frames`` on 2026-12-21.

Nine of the 20 frames agree. Seven frames have a deciding gap inside the margin, and one of them
agrees. Of the 13 frames outside the margin, 8 agree and 5 are misses, which count fewer in the
model than on transistors:

.. list-table::
   :header-rows: 1

   * - Seed
     - Corner
     - Transistors
     - Model
     - Nearest deciding gap to the boundary
   * - 2002
     - tt
     - 147
     - 146
     - 1.15 ns
   * - 2005
     - tt
     - 148
     - 146
     - 1.36 ns
   * - 2010
     - tt
     - 148
     - 147
     - 3.32 ns
   * - 2008
     - ss_cold
     - 145
     - 144
     - 4.74 ns
   * - 2010
     - ss_cold
     - 148
     - 145
     - 2.57 ns

The misses come from the model's own decision window, from the tripping pulse's fall to DONE1's
rise on trips with no pulse before it. That window is 8.18 ns at tt and 7.16 ns at ss_cold,
4.1 to 4.3 ns shorter than on transistors. A pulse that arrives between the two windows is taken
by stage one on transistors, which adds a count, but is steered to stage two in the model.
Every disagreement, inside the margin or not, has the model counting fewer. The model takes its
decision delay from the comparator alone with a step of overdrive, while in the stage the held
level crosses the threshold during the pulse's ramp. The model bench's gate deck measures the
stage's own window as 13.04 ns at tt and 11.54 ns at ss_cold, but this version of the model does
not use that figure. Once a frame counts differently, its later
trips fall on other pulses, so its deciding gaps in the model can differ from the shortest gaps
of the transistor run. The mean count of the ten frames is 145.8 at tt and 145.2 at ss_cold in
the model, against 146.6 and 146.3 on transistors.

What was not run
----------------

- The records on the present model, with its stage lag term, because its packages have not
  been made.
- The transistor frames at ff_hot, since ``make random`` runs tt and ss_cold only, and any
  transistor frame in the high range.
- The hold record at tt and ss_cold.
- A transistor check of the rate record away from 20 Mcps, or of the hold record.
