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
the command line of ``make model-parameters`` with two jobs, run on 2026-12-21 (started 12:55
UTC, 588 s, log ``build/model-parameters.log``), on the model and bench of this version. The
model bench's trim, its gates, hold and leakage decks, and each stage's trip on transistors
simulate the flat extraction of the drawn channel macro (``build/gds/counter.gds``, extracted by
Magic with its wiring capacitance). Its switch, comparator decision and offset decks still run
the wire-loaded block views and the bias block's schematic. The run was made before the count
benches took ``abstol=1e-10``, so the trim and the trip route ran at the default abstol of 1 pA.
Each stage's trip in the model lay within 0.11 step of the same stage on transistors at every
corner, inside the 0.2 step of the rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error, stage one
     - Trip error, stage two
     - Comparator lag in the stage, stage one and two
     - CPU-minutes
   * - tt
     - 0.000 step
     - 0.017 step
     - 3.21 and 2.96 ns
     - 4.4
   * - ss_cold
     - 0.073 step
     - 0.107 step
     - 2.37 and 2.10 ns
     - 6.6
   * - ff_hot
     - 0.006 step
     - 0.017 step
     - 4.72 and 4.62 ns
     - 5.3

The lag is how much later the comparator rises in the stage than the comparator alone predicts,
on each stage's first step in the gates bench. It holds the delay of the gates in front of the
current switch and the comparator's heavier load and busier bias lines in the stage.

The trip errors at ss_cold grew from 0.011 and 0.056 step in the earlier record, which ran the
transistor trips on the extracted stage one with stage two and the bias block as wire-loaded
schematics. At ss_cold the macro's staircase steps are 25.08 mV (stage one) and 25.12 mV (stage
two), while the switch deck, still on the wire-loaded current switch and the bias block's
schematic, gives the model 24.94 mV. The model's step is therefore 0.6 and 0.7 % short, which
over 10.5 and 11.5 steps puts its trips 0.07 and 0.11 step late. Stage two's lag rose from
1.26, 1.02 and 1.77 ns to 2.96, 2.10 and 4.62 ns, close to stage one's, because the extracted
stage two steers through its own copy of stage one's PULSE1 gate at the end of the long STEER
wire, where its wire-loaded schematic took STEER straight into its steering driver.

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
1 kcps     +0.00 (0.00)   -24.00 (0.00)    +0.00 (0.00)   -24.00 (0.00)   no WE in 37     no WE in 40
2.6 kcps   +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   +0.00 (0.00)    +46.23 (5.81)   no WE in 40
6.9 kcps   +0.03 (0.16)   +0.00 (0.00)     +0.03 (0.16)   +0.00 (0.00)    +12.03 (0.16)   +300.27 (20.93)
18 kcps    +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   +0.00 (0.00)    +0.62 (2.65)    +80.40 (11.59)
47 kcps    +0.00 (0.00)   +0.00 (0.00)     +0.00 (0.00)   +0.00 (0.00)    +0.00 (0.00)    +24.00 (0.00)
120 kcps   +0.00 (0.00)   +0.03 (0.16)     +0.00 (0.00)   +0.03 (0.16)    +0.00 (0.00)    +0.62 (3.79)
330 kcps   +0.03 (0.16)   +0.10 (0.30)     +0.03 (0.16)   +0.10 (0.30)    +0.03 (0.16)    +0.10 (0.30)
860 kcps   +0.07 (0.27)   +0.23 (0.48)     +0.05 (0.22)   +0.23 (0.48)    +0.07 (0.27)    +0.23 (0.48)
2.3 Mcps   +0.15 (0.36)   +0.50 (0.64)     +0.15 (0.36)   +0.65 (0.74)    +0.17 (0.38)    +0.55 (0.64)
5.9 Mcps   +0.62 (0.74)   +1.45 (1.22)     +0.57 (0.64)   +1.80 (1.22)    +0.75 (0.95)    +1.62 (1.23)
15 Mcps    +1.88 (1.22)   +3.80 (1.71)     +1.80 (1.20)   +4.67 (2.14)    +2.12 (1.30)    +4.45 (1.81)
20 Mcps    +1.98 (1.42)   +4.72 (1.99)     +1.95 (1.47)   +5.47 (2.05)    +2.42 (1.71)    +4.95 (1.96)
40 Mcps    +4.50 (1.72)   +7.95 (2.67)     +4.22 (1.91)   +9.68 (2.69)    +5.00 (1.68)    +8.85 (2.66)
=========  =============  ===============  =============  ==============  ==============  ===============

This record was made by ``make records`` (``python3 benches/model_records.py rate``) on
2026-12-21, after the packages above. The record script exits with an error when any rate has
frames without WE, as the ff_hot rows at 1 and 2.6 kcps do, and it did so in this run after it
had written both CSV files.

From about 1 Mcps up the error grows with the rate, because a pulse that arrives inside the
decision window after a stage-one trip is taken by stage one once more. At 20 Mcps in the low
range the model gives +1.98 at tt and +1.95 at ss_cold over its 40 frames. On the ten seeds of
``make random`` the model's mean counts are 146.7 at tt and 146.5 at ss_cold, against 146.7 and
146.3 on transistors (see the frames below).

These errors are larger than in the earlier record, most at ss_cold, where the high range at
20 Mcps went from +4.08 to +5.47 and at 40 Mcps from +7.55 to +9.68. The model's decision
window is now 12.97 ns at tt and 12.79 ns at ss_cold, against 12.34 and 11.51 ns before. Its
step at ss_cold is 0.6 % shorter than the macro's (see the model parameters), so its trips come
with less overdrive and its comparator decides later, and more random pulses land inside the
window. At ss_cold the model's window is 1.7 ns longer than the transistors', so the ss_cold
rows overstate the bias.

At ff_hot the hold leakage sets the low end. Stage two holds its level for the whole frame and
leaks 0.92 pA near 0 V and 7.4 pA at 0.575 V, 0.5 to 4.1 mV per ms. At 1 kcps a stage-one
cycle of 12 pulses lasts 12 ms on average, in which stage two droops by more than the step it
gains once it holds more than about 0.25 V, so 37 of the 40 low-range frames and every
high-range frame miss WE.
Between 2.6 and 18 kcps in the low range, and between 6.9 and 120 kcps in the high range, the
frames count high. The high range, whose frames are four times longer, is hit first. The
earlier record gave stage two 4.4 and 17.4 pA from its wire-loaded schematic. The model's
leakage deck now runs the macro, whose stage-two reset switch is drawn as two fingers of 2 um,
and that device leaks about half as much as the schematic's single 4 um finger at 85 C. The
ff_hot rows from 2.6 to 120 kcps therefore moved by up to hundreds of counts, and the 1 kcps
low-range row has 37 frames without WE in place of 40.

At tt and ss_cold the model's leakage is a net inflow of 0.05 to 0.15 pA, so over the 0.58 s
high-range frames at 1 kcps stage two rises by one step and WE comes 24 pulses early. The
low-range frames at 1 kcps count exactly at both corners. The earlier record, with an inflow of
0.1 to 0.2 pA, gave -0.60 and -48 at ss_cold at 1 kcps and -24 in the high range at 2.6 kcps. No
transistor frame of that length was run to check it.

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
     - 63.10 us (15.85 kcps)
     - 9.09 ms
     - 63.83 us (15.67 kcps)
     - 156
   * - High
     - 9.12 us (110 kcps)
     - 5.25 ms
     - 9.23 us (108 kcps)
     - 600

The first error is a whole stage-one cycle more, 12 pulses in the low range and 24 in the high
range. Stage two trips half a step below its last step, and it holds its level through the whole
frame, so once its droop over the frame passes half a step it needs one more step. Stage one
holds its level for one cycle only and loses nothing at these periods. The count stays exact
for frames of up to about 9.1 ms in the low range and 5.3 ms in the high range at ff_hot,
against 3.0 and 1.9 ms in the earlier record, because stage two's leakage on the macro is
7.4 pA at 0.575 V where its wire-loaded schematic gave 17.4 pA.

=======  =====  =====
Period   Low    High
=======  =====  =====
100 ns   144    576
3.16 us  144    576
7.50 us  144    576
10 us    144    600
23.7 us  144    600
31.6 us  144    624
56.2 us  144    648
75.0 us  156    696
100 us   156    744
178 us   168    1032
237 us   168    1800
316 us   180    no WE
750 us   312    no WE
1 ms     no WE  no WE
=======  =====  =====

The record was made by ``make records`` (``python3 benches/model_records.py hold``) on
2026-12-21, and it passed.

The model's droop decays towards the level at which the leakage is zero, so a long hold cannot
overshoot it. An earlier version moved the level along a straight line at each event, and at
holds beyond 4 ms it gave counts below nominal that no circuit can give. No such point is in
this run.

The model's leakage at ff_hot droops each stage by 0.033 step over 200 us at 0.575 V. The
``droop`` bench on the macro's extraction gives 0.021 step for stage one and 0.028 step for
stage two at ff_hot (``signoff sim signoff/counter.toml droop --corner ff_hot``, as left in
``build/signoff/counter.sim.droop`` on 2026-12-21, not a run of this record), so the hold limits
above lean to the short side.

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

The figures come from ``make records`` (``python3 benches/model_records.py hold``, then
``range``), run on 2026-12-21 after ``make model-parameters``, which wrote the packages of all
four corners (``signoff run corners/model.toml --only spec -v -j 2``, 1023 s, log
``build/model-parameters.log``). Both ran on commit 074470e, whose model, model bench and block
decks are those of commit 95c7915, and both passed. The trim of tt_37 is the trim of tt at 27 C
and 1.8 V: the model bench calls the count benches' trim, which sets 1.8 V and 27 C whatever the
corner, and tt_37 tried the same three currents with the same errors as tt and landed on the
same 4.950 uA. The block decks then run at 37 C. Each stage's trip in the model lay 0.0002 and
0.022 step from the transistors' at tt_37.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip error, stage one and two
     - Comparator lag in the stage, stage one and two
     - Stage two's leakage at 0 V and its slope
     - CPU-minutes
   * - tt
     - 0.0001 and 0.017 step
     - 3.21 and 3.05 ns
     - -0.121 pA (inflow), 0.122 pA/V
     - 7.3
   * - tt_37
     - 0.0002 and 0.022 step
     - 3.33 and 3.25 ns
     - -0.165 pA (inflow), 0.491 pA/V
     - 7.6
   * - ss_cold
     - 0.079 and 0.107 step
     - 2.32 and 2.09 ns
     -
     - 9.3
   * - ff_hot
     - 0.006 and 0.011 step
     - 4.72 and 4.59 ns
     - 0.921 pA (outflow), 11.3 pA/V
     - 8.4

The leakage deck averages the current 300 to 400 us after it forces the hold node. On the PMOS
side that window still sees the HOLD-leg cascode's source node discharging below threshold, a
current that falls about as 1/t, so the inflow at tt and tt_37 is overstated. The hold-node
devices are being redesigned to cut their leakage, and every figure of this section is to be
made again from the new packages.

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
     - 1928 us (519 cps)
     - 278 ms
     - 1950 us
     - 132
   * - tt
     - High
     - 589 us (1.70 kcps)
     - 339 ms
     - 596 us
     - 552
   * - tt_37
     - Low
     - 2018 us (496 cps)
     - 291 ms
     - 2042 us
     - 132
   * - tt_37
     - High
     - 2951 us (339 cps)
     - 1.70 s
     - 2985 us
     - 552
   * - ff_hot
     - Low
     - 63.10 us (15.85 kcps)
     - 9.09 ms
     - 63.83 us
     - 156
   * - ff_hot
     - High
     - 9.12 us (110 kcps)
     - 5.25 ms
     - 9.23 us
     - 600

At tt and tt_37 the net inflow lifts stage two, so its first error is a whole stage-one cycle
early (132, 552). The model's leakage falls to zero at 0.99 V at tt and at 0.34 V at tt_37, so
at tt_37 stage two rises below 0.34 V and droops above it. In the high range it crosses that
level on its way to 0.59 V, the two parts partly cancel, and the high range holds longer than
the low range. The ff_hot limits are those of the earlier hold record.

Count error against rate
~~~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the periodic frame's error, then the mean error of the 40 Poisson frames with
their least and largest error in brackets. "No WE" means that no frame reached WE within five
times the nominal count. The rates between those listed are in ``hold_rates.csv``.

========  ====================  ========================  =====================  ===========================
tt_37     Low, periodic         Low, Poisson              High, periodic         High, Poisson
========  ====================  ========================  =====================  ===========================
100 cps   -24                   -24.60 (-36 to -24)       +24                    +15.60 (+0 to +48)
178 cps   -12                   -12.30 (-24 to -12)       +0                     -12.00 (-24 to +0)
316 cps   -12                   -12.00 (-12 to -12)       -24                    -15.00 (-24 to +0)
562 cps   +0                    -0.60 (-12 to +0)         +0                     -0.60 (-24 to +0)
1 kcps    +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
10 kcps   +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
100 kcps  +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
316 kcps  +0                    +0.05 (+0 to +1)          +0                     +0.12 (+0 to +1)
1 Mcps    +0                    +0.15 (+0 to +1)          +0                     +0.23 (+0 to +2)
========  ====================  ========================  =====================  ===========================

========  ====================  ========================  =====================  ===========================
tt        Low, periodic         Low, Poisson              High, periodic         High, Poisson
========  ====================  ========================  =====================  ===========================
100 cps   -24                   -24.60 (-36 to -24)       -168                   -165.05 (-171 to -144)
178 cps   -12                   -12.60 (-24 to -12)       -96                    -99.00 (-120 to -96)
316 cps   -12                   -12.00 (-12 to -12)       -72                    -70.80 (-72 to -48)
562 cps   +0                    -2.40 (-12 to +0)         -48                    -43.20 (-48 to -24)
1 kcps    +0                    +0.00 (+0 to +0)          -24                    -24.00 (-24 to -24)
1.8 kcps  +0                    +0.00 (+0 to +0)          +0                     -6.60 (-24 to +0)
3.2 kcps  +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
100 kcps  +0                    +0.00 (+0 to +0)          +0                     +0.00 (+0 to +0)
1 Mcps    +0                    +0.12 (+0 to +1)          +0                     +0.23 (+0 to +2)
========  ====================  ========================  =====================  ===========================

========  ====================  ========================  =====================  ===========================
ff_hot    Low, periodic         Low, Poisson              High, periodic         High, Poisson
========  ====================  ========================  =====================  ===========================
562 cps   no WE                 no WE                     no WE                  no WE
1 kcps    no WE                 +506.50 (+503 to +510),   no WE                  no WE
                                38 frames without WE
1.8 kcps  +84                   +91.42 (+72 to +136)      no WE                  no WE
3.2 kcps  +36                   +36.00 (+24 to +48)       no WE                  no WE
5.6 kcps  +24                   +18.00 (+12 to +24)       +456                   +452.88 (+384 to +535)
10 kcps   +12                   +12.00 (+12 to +12)       +168                   +171.00 (+144 to +192)
18 kcps   +0                    +0.90 (+0 to +12)         +72                    +78.60 (+72 to +96)
32 kcps   +0                    +0.00 (+0 to +0)          +48                    +48.02 (+48 to +49)
100 kcps  +0                    +0.00 (+0 to +0)          +24                    +23.40 (+0 to +24)
316 kcps  +0                    +0.05 (+0 to +1)          +0                     +0.12 (+0 to +1)
1 Mcps    +0                    +0.15 (+0 to +1)          +0                     +0.25 (+0 to +2)
========  ====================  ========================  =====================  ===========================

At ff_hot every frame below 1 kcps misses WE. Between 1.8 and 10 kcps in the low range the
Poisson mean follows the periodic error, while single Poisson frames spread over one or two
stage-one cycles, because a long gap in a frame droops stage two as much as a lower rate would.

The model updates a hold node's droop only when a pulse reaches that stage, so a stage-two level
that the inflow lifts past its threshold between two steered pulses sets WE at the next steered
pulse in the model, where the transistors would set it at the crossing. The first inflow error
in the model is therefore a whole cycle early (-12, -24), and on transistors it can be anything
from 0 to a whole cycle.

The same ``make records`` run also made the rate record again at tt, ss_cold and ff_hot, with
tt_37 added. Its means lie within 0.1 count of the table under Count error against rate at every
point, except ff_hot in the high range at 120 kcps (+1.23, spread 5.29, against +0.62 and 3.79)
and in the low range at 2.6 kcps (+46.52 against +46.23). At tt_37 it gives +0.00 at 1 kcps in
both ranges, and +2.02 (1.42) and +4.90 (2.01) at 20 Mcps, +4.72 (1.68) and +8.10 (2.58) at
40 Mcps. It now adds one periodic frame at each rate, up to 40 Mcps.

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
5.9 Mcps). Periodic frames count exactly up to 40 Mcps, the top of the rate record, so their
range is open above and the figure is a lower bound. ``countbench/records.py`` computes it
(``dynamic_range``), and ``python3 benches/model_records.py range`` prints it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Periodic light
     - Poisson light
   * - tt_37
     - Low
     - 562 cps to 40 Mcps or more, 97.0 dB or more
     - 750 cps to 2.3 Mcps, 69.7 dB
   * - tt_37
     - High
     - 422 cps to 40 Mcps or more, 99.5 dB or more
     - 750 cps to 5.9 Mcps, 77.9 dB
   * - ff_hot
     - Low
     - 17.8 kcps to 40 Mcps or more, 67.0 dB or more
     - 23.7 kcps to 2.3 Mcps, 39.7 dB
   * - ff_hot
     - High
     - 120 kcps to 40 Mcps or more, 50.5 dB or more
     - 133 kcps to 5.9 Mcps, 32.9 dB

The low end is set by the hold leakage, and the Poisson upper end by the pulses that land inside
the decision window after a stage-one trip. On today's parameters the channel does not reach a
few hundred counts a second at 37 C: the low range needs 562 cps of periodic light and 750 cps
of Poisson light.

Long transistor frames
~~~~~~~~~~~~~~~~~~~~~~

``make long-frames`` (``signoff run corners/long_frames.toml --only spec -v -j 2``, outside CI)
checks the hold record on the macro's extraction with ``benches/long_frame.py``. Each frame is
trimmed at 27 C and 1.8 V as the count benches are, runs low-range periodic pulses from one PWL
source with ``gmin=1e-15``, stops at WE, and fails when any pulse up to WE is missing at the
SPAD pin at its middle or when WE rises before stage two's comparator. Between pulses the solver
may take steps of up to 2 us. The PWL source holds a flat corner every 20 ns for 300 ns after
each pulse, so the comparators decide and the latches set at the count benches' 20 ns step. An
earlier version without these corners set WE in one 1 ns step at ff_hot, 50 us a pulse, with
stage two's comparator still low, and the bench's comparator check stopped it.

The check bench (``long_frame_check``) runs 30 pulses at 20 us and reads both stages' held
levels 2 ns before each next pulse, under the count benches' options with ``gmin=1e-15`` at
their 20 ns step (reference), at the 2 us step, and at the 2 us step with ``abstol=1e-12``,
with ``gmin=1e-16`` and with the default gmin of 1 pS.

.. list-table::
   :header-rows: 1

   * - Setting, against
     - ff_hot, stage one and two
     - tt_37, stage one and two
   * - 2 us step, against the 20 ns step
     - 0.0009 and 0.0002 step
     - 0.0004 and 0.0002 step
   * - ``abstol=1e-12``, against ``1e-10``
     - 0.0003 and 0.0001 step
     - 0.0004 and 0.0000 step
   * - ``gmin=1e-16``, against ``1e-15``
     - 0.0000 and 0.0001 step
     - 0.0000 and 0.0002 step
   * - default gmin, against ``1e-15``
     - 0.038 and 0.100 step
     - 0.031 and 0.082 step

Every setting that the long frames use moves no held level by more than 0.001 step, and the
default gmin moves stage two by 0.1 step in the same 0.6 ms, so the check does see an error of
the kind that R37 met. From 2 us after each pulse to the next, each held level still rises by
up to 0.15 mV at ff_hot and 0.13 mV at tt_37 at every setting. That is far more than the
leakage and it repeats after every pulse, so it is part of the step at these periods, which the
trim at 50 ns a pulse does not see.

.. list-table::
   :header-rows: 1

   * - Frame
     - Period
     - Model count
     - Transistor count
     - Frame to WE
     - CPU-minutes
   * - ff_hot, below the hold limit
     - 50 us
     - 144
     - 144
     - 7.15 ms
     - 2.9
   * - ff_hot, above the hold limit
     - 80 us
     - 156
     - 156
     - 12.4 ms
     - 2.4

These runs were made with ``signoff sim corners/long_frames.toml BENCH --corner CORNER`` on
2026-12-21, the check and the 50 us frame on commit b2829f2. The 80 us frame ran on commit
b6870e5, before the flat corners were added, and passed its pulse and comparator checks. At
ff_hot the transistors agree with the model on both sides of its hold limit, so the limit lies
between 50 and 80 us a pulse on transistors as in the model (63.1 to 63.8 us).

A tt_37 frame at 5 ms a pulse (0.72 s), where the model counts 132 (at 4.2 and 5.6 ms), was
started on commit b2829f2 and stopped unfinished after about 5 CPU-minutes, so the model's
inflow error at 37 C has no transistor check yet. At the 2 us step such a frame takes about 2500
time points a pulse, some 20 to 30 CPU-minutes in all.

Transistor frames
-----------------

This record runs the ten seeded frames of ``make random`` (seeds 2001 to 2010, 170 pulses at a
mean 20 Mcps, low range) in the model at tt and ss_cold, and compares each count with the
transistor count of the ``make random`` run of 2026-12-21 on the macro
(``doc/random_arrivals.rst``). The transistor counts and decision windows are the figures that
``benches/random_frames.py`` printed in that run, and the mean count in its ``values.csv`` must
match them.

For each stage-one trip in the model, the deciding gap runs from the tripping pulse's fall
(its rise plus 10 ns) to the next pulse's rise. The tripping pulse is the first pulse whose
HOLD1 level 1.5 ns after its fall lies above VREF1L, as in the transistor bench, and each trip
must be followed by its own DONE1 rise. The boundary is the transistor decision window, from
the tripping pulse's fall to Done's rise, 12.55 ns at tt and 11.05 ns at ss_cold. A frame whose
deciding gaps all lie at least 1 ns from the boundary must count the same in the model as on
transistors, and a frame with a gap inside that margin is listed apart.

====  =======  ===========  =====  ============  ===================  =====  =============
Seed  Corner   Transistors  Model  Shortest gap  Nearest to boundary  Agree  Inside margin
====  =======  ===========  =====  ============  ===================  =====  =============
2001  tt       148          148    7.81 ns       1.01 ns              yes    no
2002  tt       147          147    4.32 ns       3.28 ns              yes    no
2003  tt       147          147    2.61 ns       2.81 ns              yes    no
2004  tt       145          145    5.34 ns       0.35 ns              yes    yes
2005  tt       148          148    2.51 ns       1.39 ns              yes    no
2006  tt       145          145    9.66 ns       2.89 ns              yes    no
2007  tt       145          145    4.71 ns       4.07 ns              yes    no
2008  tt       145          145    6.54 ns       5.59 ns              yes    no
2009  tt       148          148    2.72 ns       0.86 ns              yes    yes
2010  tt       149          149    4.65 ns       3.35 ns              yes    no
2001  ss_cold  146          146    7.04 ns       0.49 ns              yes    yes
2002  ss_cold  147          147    4.32 ns       1.78 ns              yes    no
2003  ss_cold  147          147    2.61 ns       4.31 ns              yes    no
2004  ss_cold  145          145    5.34 ns       1.85 ns              yes    no
2005  ss_cold  148          148    2.51 ns       0.11 ns              yes    yes
2006  ss_cold  145          145    9.66 ns       1.39 ns              yes    no
2007  ss_cold  145          145    4.71 ns       5.57 ns              yes    no
2008  ss_cold  145          145    6.54 ns       4.51 ns              yes    no
2009  ss_cold  147          148    2.72 ns       0.20 ns              no     yes
2010  ss_cold  148          149    4.65 ns       1.85 ns              no     no
====  =======  ===========  =====  ============  ===================  =====  =============

The record was made by ``make records`` (``python3 benches/model_records.py frames``) on
2026-12-21, and it failed on seed 2010 at ss_cold.

Eighteen of the 20 frames agree, and 14 of the 15 frames whose deciding gaps lie at least 1 ns
from the boundary count the same in the model as on transistors. The miss is seed 2010 at
ss_cold, which counts 148 on transistors and 149 in the model with every deciding gap 1.85 ns
or more from the boundary. Its extra count does not come from a stage-one trip. It comes at the
frame's end, where the pulse after stage two's last step rises 21.46 ns after that step's rise.
The model's WE follows the last step's rise by 23.66 ns at ss_cold and counts that pulse, while
the transistors' WE followed by 21.4 ns and did not (see ``doc/random_arrivals.rst``). The
margin test looks at stage-one trips only, so it does not cover this case. Stage two's trip in
the model lies 0.11 step late at ss_cold, which leaves its comparator less overdrive after the
last step, as for stage one's window. Of the five frames with a gap inside the margin, one
differs: seed 2009 at ss_cold counts 147 on transistors and 148 in the model, with a deciding
gap 0.20 ns from the boundary.

The model's own decision window, from the tripping pulse's fall to DONE1's rise on trips with no
pulse before it, is 12.97 ns at tt and 12.79 ns at ss_cold, against 12.55 and 11.05 ns on
transistors. The mean count of the ten frames is 146.7 at tt and 146.5 at ss_cold in the model,
against 146.7 and 146.3 on transistors. Seed 2001 at tt, which differed in the earlier record
(148 on transistors, 146 in the model), now agrees.

An earlier model, without the comparator's lag in the stage and with the switch driven without
the SPAD buffer, had a window 4.1 to 4.3 ns shorter than the transistors', and five frames
outside the margin counted fewer.

What was not run
----------------

- The transistor frames at ff_hot, since ``make random`` runs tt and ss_cold only, and any
  transistor frame in the high range.
- The hold record at tt and ss_cold.
- A transistor check of the rate record away from 20 Mcps, of the hold record at tt and tt_37,
  or of any high-range hold limit.
- The model bench's switch, comparator decision and offset decks on the macro's extraction, since
  they run the blocks alone.
