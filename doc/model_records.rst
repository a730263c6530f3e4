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
- the light range: periodic and Poisson light from 100 cps to 1 Mcps at tt, tt_37 and ff_hot,
  and the channel's dynamic range from it and from the rate record,
- the seeded random-arrival frames of ``make random``, compared with their transistor counts.

Running the records
-------------------

You make the packages once for every version of the model and its bench, then run the records.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make model-parameters``
     - ``signoff run corners/model.toml --only spec -v -j 2``, the model bench at tt, tt_37
       (tt, 1.8 V, 37 C), ss_cold and ff_hot, 7 to 10 CPU-minutes a corner. Its log is
       ``build/model-parameters.log``.
   * - ``make records``
     - ``benches/model_records.py`` with ``rate``, ``hold``, ``range`` and ``frames`` in turn. Each writes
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
   * - ``rate_frames.csv``
     - ``corner,range,arrivals,rate_cps,seed,count,error``, every frame of the rate record,
       with one periodic frame at each rate besides the Poisson frames
   * - ``hold.csv``
     - The count at each period of the hold sweep and its refinement, at each hold corner
   * - ``hold_frames.csv``, ``hold_rates.csv``
     - Every periodic and Poisson frame of the light range, and each rate's mean, spread, least
       and largest error
   * - ``dynamic_range.csv``
     - The dynamic range at tt_37 and ff_hot, both ranges, periodic and Poisson light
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

The packages of these records come from ``signoff run corners/model.toml --only spec -v -j 2``,
the command line of ``make model-parameters`` with two jobs, run on 2026-12-21 on commit 5223c13
(log ``build/model-parameters.log``). The model bench's trim, its gates, hold and leakage decks,
and each stage's trip on transistors simulate the flat extraction of the drawn channel macro
(``build/gds/counter.gds``, extracted by Magic with its wiring capacitance). Its switch,
comparator decision and offset decks run the wire-loaded block views and the bias block's
schematic. Each stage's trip in the model lay within 0.11 step of the same stage on transistors
at every corner, inside the 0.2 step of the rows. The per-corner figures, tt_37 included, are in
the table under Light range.

The lag is how much later the comparator rises in the stage than the comparator alone predicts,
on each stage's first step in the gates bench. It holds the delay of the gates in front of the
current switch and the comparator's heavier load and busier bias lines in the stage.

At ss_cold the trip errors are 0.073 and 0.107 step. The switch deck, on the wire-loaded current
switch and the bias block's schematic, gives the model a step about 0.6 % shorter than the
macro's staircase, which over 10.5 and 11.5 steps puts its trips that much late.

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

============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============
Mean rate     tt low           tt high          ss_cold low      ss_cold high     ff_hot low       ff_hot high      tt_37 low        tt_37 high
============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============
1 kcps        +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +12.00 (0.00)    +287.05 (23.02)  +0.00 (0.00)     +0.00 (0.00)
2.6 kcps      +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +75.60 (8.68)    +0.00 (0.00)     +0.00 (0.00)
6.9 kcps      +0.03 (0.16)     +0.00 (0.00)     +0.03 (0.16)     +0.00 (0.00)     +0.03 (0.16)     +24.00 (0.00)    +0.03 (0.16)     +0.00 (0.00)
18 kcps       +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)
47 kcps       +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)     +0.00 (0.00)
120 kcps      +0.00 (0.00)     +0.03 (0.16)     +0.00 (0.00)     +0.03 (0.16)     +0.00 (0.00)     +0.03 (0.16)     +0.00 (0.00)     +0.03 (0.16)
330 kcps      +0.03 (0.16)     +0.10 (0.30)     +0.03 (0.16)     +0.10 (0.30)     +0.03 (0.16)     +0.10 (0.30)     +0.03 (0.16)     +0.10 (0.30)
860 kcps      +0.07 (0.27)     +0.23 (0.48)     +0.05 (0.22)     +0.23 (0.48)     +0.07 (0.27)     +0.23 (0.48)     +0.07 (0.27)     +0.23 (0.48)
2.3 Mcps      +0.15 (0.36)     +0.50 (0.64)     +0.12 (0.33)     +0.65 (0.74)     +0.15 (0.36)     +0.55 (0.64)     +0.15 (0.36)     +0.55 (0.64)
5.9 Mcps      +0.57 (0.64)     +1.45 (1.22)     +0.57 (0.64)     +1.82 (1.20)     +0.72 (0.93)     +1.52 (1.26)     +0.57 (0.64)     +1.48 (1.26)
15 Mcps       +1.80 (1.20)     +3.80 (1.71)     +1.68 (1.14)     +4.78 (2.24)     +2.05 (1.26)     +4.30 (1.81)     +1.85 (1.19)     +3.92 (1.75)
20 Mcps       +1.93 (1.46)     +4.75 (1.97)     +1.75 (1.21)     +5.53 (2.11)     +2.20 (1.59)     +4.95 (1.96)     +1.93 (1.46)     +4.88 (2.00)
40 Mcps       +4.30 (1.83)     +8.03 (2.60)     +4.08 (1.83)     +10.00 (2.65)    +4.88 (1.70)     +8.55 (2.83)     +4.35 (1.87)     +8.07 (2.56)
============  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============

This record was made by ``make records`` (``python3 benches/model_records.py rate``) on
2026-12-21, on the packages above, and it passed: every frame reached WE.

From about 1 Mcps up the error grows with the rate, because a pulse that arrives inside the
decision window after a stage-one trip is taken by stage one once more. At 20 Mcps in the low
range the model gives +1.93 at tt and +1.75 at ss_cold over its 40 frames. On the ten seeds of
``make random`` the model's mean counts are 146.5 at tt and 146.4 at ss_cold, against 146.5 and
146.2 on transistors (see the frames below).

At ff_hot the hold leakage sets the low end. Stage two leaks 0.5 to 1 pA out above 150 mV and
holds its level for the whole frame, so at 1 kcps the low range needs one stage-one cycle more
(+12.00) and the high range about twelve more (+287.05). From 18 kcps up every corner counts
exactly in both ranges apart from the random-arrival gain. The earlier record, with 2 um reset
fingers, had 37 low-range and 40 high-range frames without WE at 1 kcps.

Count against hold time
-----------------------

The hold record drives periodic pulses in both ranges, first at 41 periods from 100 ns to 1 s
(eight a decade), then at 24 periods between the longest period that still counted exactly and
the first that did not. Each frame is supplied five times the nominal count. It now runs at tt,
tt_37 and ff_hot, and its limits at each corner are under Light range. The ff_hot sweep gave
these counts.

=======  =====  =====
Period   Low    High
=======  =====  =====
100 ns   144    576
56.2 us  144    576
75.0 us  144    600
237 us   144    624
422 us   144    672
562 us   156    696
1 ms     156    864
1.33 ms  168    1080
2.37 ms  192    no WE
5.62 ms  564    no WE
7.50 ms  no WE  no WE
=======  =====  =====

The first error is a whole stage-one cycle more, 12 pulses in the low range and 24 in the high
range. Stage two trips half a step below its last step, and it holds its level through the whole
frame, so once its droop over the frame passes half a step it needs one more step. Stage one
holds its level for one cycle only and loses nothing at these periods. The record was made by
``make records`` (``python3 benches/model_records.py hold``) on 2026-12-21, and it passed.

The model's droop decays towards the level at which the leakage is zero, so a long hold cannot
overshoot it.

Light range
-----------

The sensor takes fluorescence-lifetime frames at tens of Mcps and bioluminescence frames at a
few hundred counts a second, near 37 C on a wearable. This record runs both ranges from 100 cps
to 1 Mcps at tt, tt_37 (tt, 1.8 V, 37 C) and ff_hot, at 33 rates (eight a decade), with one
periodic frame and 40 seeded Poisson frames at each rate. The Poisson frames pass through the
non-paralysable front end of the rate record (10 ns dead time, 12.5 ns in all), with seeds
20000 plus 100 times the rate's index plus the frame's, the same at every corner and in both
ranges. Each frame is supplied five times the nominal count. Before the rates, the hold sweep
above runs at each of the three corners, from 100 ns to 1 s a period.

The figures come from ``make records`` (``python3 benches/model_records.py rate``, ``hold``,
``range`` and ``frames``), run on 2026-12-21 after ``make model-parameters`` had written the
packages of all four corners on commit 5223c13 (``signoff run corners/model.toml --only spec -v
-j 2``, log ``build/model-parameters.log``). That commit holds the reset switch of two 1 um
fingers, the leakage deck that reads four levels after 15 ms each, and the model's piecewise
linear leakage. The trim of tt_37 is the trim of tt at 27 C and 1.8 V: the model bench calls the
count benches' trim, which sets 1.8 V and 27 C whatever the corner. The block decks then run at
37 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error, stage one and two
     - Comparator lag in the stage, stage one and two
     - Stage two's net leakage at 25, 150, 300 and 575 mV
     - CPU-minutes
   * - tt
     - 0.0001 and 0.022 step
     - 3.25 and 3.05 ns
     - -5.7, -3.9, -5.2 and +2.2 fA
     - 6.0
   * - tt_37
     - 0.0002 and 0.022 step
     - 3.20 and 3.05 ns
     - -4.0, +1.3, +1.7 and +11.5 fA
     - 6.1
   * - ss_cold
     - 0.073 and 0.107 step
     - 2.34 and 2.11 ns
     - -6.2, -6.5, -8.7 and -4.1 fA
     - 8.1
   * - ff_hot
     - 0.023 and 0.017 step
     - 4.53 and 4.39 ns
     - +0.025, +0.49, +0.66 and +0.97 pA
     - 7.0

The leakage deck now holds each of four levels 20 ms and averages its last 5 ms, and the model
joins the four currents by straight lines (negative flows in). Its earlier deck forced two levels,
and its window, 300 to 400 us after the level was set, read the slow discharge of the HOLD-leg cascode's source node
as an inflow of 0.1 to 0.2 pA at tt, and the earlier record therefore had frames at 1 kcps end
12 to 24 counts early. That discharge is real but it is not a leakage: it returns part of each
step over milliseconds (``doc/hold_leakage.rst``), and the model does not carry it, so the dim
end of the figures below is the model's and not yet the transistors'.

Hold limits
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Longest exact period
     - Frame at that period
     - First period that is off
     - Count there
   * - tt
     - Low
     - 40.3 ms (24.8 cps)
     - 5.8 s
     - 40.7 ms
     - 132
   * - tt
     - High
     - 15.7 ms (63.8 cps)
     - 9.0 s
     - 15.9 ms
     - 552
   * - tt_37
     - Low
     - 803 ms (1.25 cps)
     - 116 s
     - 813 ms
     - 156
   * - tt_37
     - High
     - 12.6 ms (79.4 cps)
     - 7.3 s
     - 12.7 ms
     - 600
   * - ff_hot
     - Low
     - 452 us (2.21 kcps)
     - 65 ms
     - 457 us
     - 156
   * - ff_hot
     - High
     - 64.6 us (15.5 kcps)
     - 37 ms
     - 65.3 us
     - 600

The first design's limits at ff_hot were 63.1 us and 9.12 us, so the 1 um reset fingers hold the
level seven times longer there. At tt and tt_37 the net leakage is a few fA, flowing in at some
levels and out at others, so stage two drifts towards the level where it balances and both
ranges hold for seconds. At tt stage two gains a step first (132, 552), and at tt_37 it loses one
(156, 600).

Count error against rate
~~~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the periodic frame's error, then the mean error of the 40 Poisson frames with
their least and largest error in brackets. "No WE" means that no frame reached WE within five
times the nominal count. Every rate of the record is in ``hold_rates.csv``.

At tt and at tt_37 every frame from 100 cps to 1 Mcps counts exactly, in both ranges and for both
kinds of light, apart from single Poisson frames that gain one count (two in the high range at
1 Mcps) from a pulse inside the decision window after a stage-one trip. At 1 Mcps the Poisson
means are +0.12 (low range) and +0.23 (high range), with the most +1 and +2.

========  ====================  ========================  =====================  ===========================
ff_hot    Low, periodic         Low, Poisson              High, periodic         High, Poisson
========  ====================  ========================  =====================  ===========================
133 cps   no WE                 no WE                     no WE                  no WE
178 cps   +420                  +421.07 (+260 to +561),   no WE                  no WE
                                12 without WE
316 cps   +72                   +71.70 (+60 to +110)      no WE                  no WE
562 cps   +24                   +29.70 (+24 to +36)       +1899                  +1553.95 (+986 to +2088),
                                                                                 1 without WE
1 kcps    +12                   +12.00 (+12 to +12)       +288                   +289.40 (+216 to +337)
1.78 kcps +12                   +11.10 (+0 to +12)        +120                   +127.80 (+120 to +144)
2.37 kcps +0                    +2.40 (+0 to +12)         +96                    +88.80 (+72 to +96)
3.16 kcps +0                    +0.00 (+0 to +0)          +72                    +69.60 (+48 to +72)
10 kcps   +0                    +0.00 (+0 to +0)          +24                    +24.00 (+24 to +24)
13.3 kcps +0                    +0.00 (+0 to +0)          +24                    +24.02 (+24 to +25)
17.8 kcps +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
100 kcps  +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
1 Mcps    +0                    +0.15 (+0 to +1)          +0                     +0.23 (+0 to +2)
========  ====================  ========================  =====================  ===========================

At ff_hot the outflow droops stage two, so dim frames need extra stage-two steps and count more.
The Poisson means follow the periodic errors, while single Poisson frames spread over one or two
stage-one cycles, because a long gap in a frame droops stage two as much as a lower rate would.

The model updates a hold node's droop only when a pulse reaches that stage, so a stage-two level
that leakage lifts past its threshold between two steered pulses sets WE at the next steered
pulse in the model, where the transistors would set it at the crossing. With the present
leakage that happens only in frames far dimmer than this record, and it stands in
``signoff/pending``.

The same ``make records`` run made the rate record again at tt, tt_37, ss_cold and ff_hot. At
tt_37 it gives +0.00 at 1 kcps in both ranges, +1.93 (spread 1.46) and +4.88 (2.00) at 20 Mcps,
and +4.35 (1.88) and +8.08 (2.56) at 40 Mcps, in the low and high range.

Dynamic range
~~~~~~~~~~~~~

A frame counts correctly when it lies within one count of 144 in the low range and within 1 %
of 576 (5 counts) in the high range. At each rate every frame must do so: the one periodic
frame, or all 40 Poisson frames. The dynamic range is the widest run of neighbouring rates of
the hold and rate records that all pass, from 100 cps to 40 Mcps, as 20 log10 of its highest
rate over its lowest. This is the convention of photon-counting imagers, which quote the
largest over the smallest count rate as an amplitude ratio; 10 log10 gives half the figure. The
ends are rates of the record, so each true end lies between the rate given and the next rate of
the record, 0.1 decade away at the low end and up to 0.4 decade at the Poisson upper end (2.3 to
5.9 Mcps). A range that reaches 100 cps or 40 Mcps, the ends of the records, is open there and
its figure is a lower bound. ``countbench/records.py`` computes it (``dynamic_range``), and
``python3 benches/model_records.py range`` prints it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Periodic light
     - Poisson light
   * - tt_37
     - Low
     - 100 cps or less to 40 Mcps or more, 112 dB or more
     - 100 cps or less to 2.3 Mcps, 87.2 dB or more
   * - tt_37
     - High
     - 100 cps or less to 40 Mcps or more, 112 dB or more
     - 100 cps or less to 5.9 Mcps, 95.4 dB or more
   * - ff_hot
     - Low
     - 2.37 kcps to 40 Mcps or more, 84.5 dB or more
     - 2.6 kcps to 2.3 Mcps, 58.9 dB
   * - ff_hot
     - High
     - 17.8 kcps to 40 Mcps or more, 67.0 dB or more
     - 17.8 kcps to 5.9 Mcps, 50.4 dB

The low end is set by the hold leakage, and the Poisson upper end by the pulses that land inside
the decision window after a stage-one trip. At 37 C the model reaches the bottom of the record,
100 cps, in both ranges. The discharge of the cascode's source node after each step, which the
model does not carry, adds about 0.2 step to a low-range frame at 1 kcps on transistors, so the
dim end at 37 C rests on the model alone until that item is closed.

Long transistor frames
~~~~~~~~~~~~~~~~~~~~~~

``make long-frames`` (``signoff run corners/long_frames.toml --only spec -v -j 2``, outside CI)
checks the hold record on the macro's extraction with ``benches/long_frame.py``. Each frame is
trimmed at 27 C and 1.8 V as the count benches are, runs low-range periodic pulses from one PWL
source with ``gmin=1e-15``, stops at WE, and fails when any pulse up to WE is missing at the
SPAD pin at its middle or when WE rises before stage two's comparator. Between pulses the solver
may take steps of up to 2 us. The PWL source holds a flat corner every 20 ns for 100 ns before
and 300 ns after each pulse, so the comparators decide and the latches set at the count benches'
20 ns step.

The check bench (``long_frame_check``) runs 30 pulses at 20 us and reads both stages' held
levels 2 ns before each next pulse, under the count benches' options with ``gmin=1e-15`` at
their 20 ns step (reference), at the 2 us step, and at the 2 us step with ``abstol=1e-12``,
with ``gmin=1e-16`` and with the default gmin of 1 pS. It ran with ``signoff sim
corners/long_frames.toml long_frame_check`` on commit c7bee1f on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Setting, against
     - ff_hot, stage one and two
     - tt_37, stage one and two
   * - 2 us step, against the 20 ns step
     - 0.0005 and 0.0003 step
     - 0.0004 and 0.0002 step
   * - ``abstol=1e-12``, against ``1e-10``
     - 0.0001 and 0.0002 step
     - 0.0004 and 0.0001 step
   * - ``gmin=1e-16``, against ``1e-15``
     - 0.0001 step (stage two)
     - 0.0001 step (stage two)
   * - default gmin, against ``1e-15``
     - 0.101 step (stage two)
     - 0.082 step (stage two)

Every setting that the long frames use moves no held level by more than 0.001 step, and the
default gmin moves stage two by 0.1 step in the same 0.6 ms, so the check does see an error of
the kind that R37 met. From 2 us after each pulse to the next, each held level still rises by
up to 0.16 mV at ff_hot and 0.13 mV at tt_37 at every setting. That is the discharge of the
cascode's source node after each step (``doc/hold_leakage.rst``), which the model does not
carry.

.. list-table::
   :header-rows: 1

   * - Frame
     - Period
     - Model count
     - Transistor count
     - Frame to WE
     - CPU-minutes
   * - ff_hot, below the hold limit
     - 350 us
     - 144
     - not measured
     -
     -
   * - ff_hot, above the hold limit
     - 600 us
     - 156
     - 156
     - 93 ms
     - 6.7
   * - ff_hot, above the hold limit
     - 1 ms
     - 156
     - 156
     - 155 ms
     - 8.0
   * - tt_37
     - 2 ms
     - 144
     - 144
     - 286 ms
     - 10.6

The frames ran with ``signoff sim corners/long_frames.toml BENCH --corner CORNER`` on
2026-12-21: the 600 us, 1 ms and 2 ms frames on commit 5300344, whose PWL source had the flat
corners after each pulse only, and the 350 us frame on commits 21b0058 and c7bee1f. The model
counts are those of the hold record above. At 600 us and 1 ms the transistors count as the
model does. The 350 us frame stopped twice with WE rising at the rise of the 144th pulse while
stage two's comparator still read -0.01 V, once without and once with the lead-in corners, so
the bench refused it and no count was taken. WE cannot rise that way through its latch, so the
run is taken as a solver error, and the frame below the limit stands open. At tt_37 the frame at
2 ms a pulse (0.29 s), the longest that about 10 CPU-minutes allow, counts exactly. The model's
limit there is 803 ms a pulse, a frame of 116 s, which no transistor run can reach.

An earlier model with a leakage straight between 25 and 575 mV put the ff_hot limit at 767 us,
and the transistors counted 156 at 600 us, which led to the piecewise leakage
(``doc/design_failures.rst``, note 42).

Transistor frames
-----------------

This record runs the ten seeded frames of ``make random`` (seeds 2001 to 2010, 170 pulses at a
mean 20 Mcps, low range) in the model at tt and ss_cold, and compares each count with the
transistor count of the ``make random`` run of 2026-12-21 on the macro with the 1 um reset
fingers (``signoff run corners/random.toml --only spec -v -j 2``, ``doc/random_arrivals.rst``).
The transistor counts and decision windows are the figures that ``benches/random_frames.py``
printed in that run.

For each stage-one trip in the model, the deciding gap runs from the tripping pulse's fall
(its rise plus 10 ns) to the next pulse's rise. The tripping pulse is the first pulse whose
HOLD1 level 1.5 ns after its fall lies above VREF1L, as in the transistor bench, and each trip
must be followed by its own DONE1 rise. The boundary is the transistor decision window, from
the tripping pulse's fall to Done's rise, 11.96 ns at tt and 10.71 ns at ss_cold. A frame whose
deciding gaps all lie at least 1 ns from the boundary must count the same in the model as on
transistors, and a frame with a gap inside that margin is listed apart. The column "Deciding
gap" gives each frame's shortest gap after a trip.

====  =======  ===========  =====  ============  ===================  =====  =============
Seed  Corner   Transistors  Model  Deciding gap  From the boundary    Agree  Margin passed
====  =======  ===========  =====  ============  ===================  =====  =============
2001  tt       146          146    7.04 ns       0.42 ns              yes    inside
2002  tt       147          147    4.32 ns       2.69 ns              yes    yes
2003  tt       147          147    2.61 ns       3.40 ns              yes    yes
2004  tt       145          145    5.34 ns       0.94 ns              yes    inside
2005  tt       148          148    2.51 ns       0.80 ns              yes    inside
2006  tt       145          145    9.66 ns       2.30 ns              yes    yes
2007  tt       145          145    4.70 ns       4.66 ns              yes    yes
2008  tt       145          145    6.54 ns       5.42 ns              yes    yes
2009  tt       148          148    2.72 ns       0.71 ns              yes    inside
2010  tt       149          149    4.65 ns       2.76 ns              yes    yes
2001  ss_cold  146          146    7.04 ns       0.83 ns              yes    inside
2002  ss_cold  147          147    4.32 ns       1.44 ns              yes    yes
2003  ss_cold  147          147    2.61 ns       4.65 ns              yes    yes
2004  ss_cold  145          145    5.34 ns       2.19 ns              yes    yes
2005  ss_cold  147          148    4.99 ns       0.45 ns              no     inside
2006  ss_cold  145          145    9.66 ns       1.05 ns              yes    yes
2007  ss_cold  145          145    4.70 ns       5.91 ns              yes    yes
2008  ss_cold  145          145    6.54 ns       4.17 ns              yes    yes
2009  ss_cold  147          147    2.72 ns       0.54 ns              yes    inside
2010  ss_cold  148          149    4.65 ns       1.51 ns              no     no
====  =======  ===========  =====  ============  ===================  =====  =============

The record was made by ``make records`` (``python3 benches/model_records.py frames``) on
2026-12-21, and it failed on seed 2010 at ss_cold.

Eighteen of the 20 frames agree, and 12 of the 13 frames whose deciding gaps lie at least 1 ns
from the boundary count the same in the model as on transistors. The miss is seed 2010 at
ss_cold, which counts 148 on transistors and 149 in the model, as in the earlier record. Its
extra count comes at the frame's end, where the pulse after stage two's last step follows that
step closely and the model's later WE takes it. The margin test looks at stage-one trips only,
so it does not cover this case. Of the frames with a gap inside the margin, one differs: seed
2005 at ss_cold counts 147 on transistors and 148 in the model, with a deciding gap 0.45 ns
from the boundary.

The model's own decision window, from the tripping pulse's fall to DONE1's rise on trips with no
pulse before it, is 12.41 ns at tt and 12.46 ns at ss_cold, against 11.96 and 10.71 ns on
transistors. The mean count of the ten frames is 146.5 at tt and 146.4 at ss_cold in the model,
against 146.5 and 146.2 on transistors.

What was not run
----------------

- The transistor frames at ff_hot, since ``make random`` runs tt and ss_cold only, and any
  transistor frame in the high range.
- The hold record at ss_cold.
- A transistor check of the rate record away from 20 Mcps, of the hold record at tt, of the
  ff_hot low-range limit from below (the 350 us frame was refused twice), or of any high-range
  hold limit.
- The model bench's switch, comparator decision and offset decks on the macro's extraction, since
  they run the blocks alone.
