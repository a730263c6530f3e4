Random arrivals
===============

SPAD pulses arrive at random in use, not periodically. When the pulse after a stage-one trip
comes before Done has risen, stage one takes it as a twelfth step, and the frame counts one
more. This record gives the size of that effect on the drawn channel.

Each frame draws photon arrivals from a Poisson process at a mean 20 Mcps with a fixed seed.
The front end is non-paralysable: a photon within 12.5 ns of the last pulse's rise (its 10 ns
dead time, its 0.5 ns fall and the pin's least low time of 2 ns) is lost. The channel is
trimmed as in the count benches, set to the low range, and given 170 pulses, and the count is
the number of pulses that rose by WE. Seeds 2001 to 2010 were run at tt and ss_cold, and every
frame is kept. The script fails when a pulse that rose before WE never reached the SPAD pin, as
the count benches do, and no frame failed that check.

The figures come from ``signoff run corners/random.toml --only spec -v -j 2``, the command line
of ``make random`` with two jobs (``benches/random_frames.py``), run on 2026-12-21 on commit
78d2b67 (log ``build/random.log``). Every frame simulates the flat extraction of the drawn
channel macro (``build/gds/counter.gds``, extracted by Magic with its wiring capacitance), with
``klu method=gear trtol=1 abstol=1e-10``.

Frames
------

The decision window runs from the tripping pulse's fall to Done's rise, on the trips where no
pulse rose in between. A trip with a pulse inside the window holds Done until that pulse ends.
The gap is the shortest time in the frame from a tripping pulse's fall to the next rise. The
arrivals depend on the seed alone, but which pulse trips stage one depends on the corner, so
seeds 2001 and 2005 have another shortest gap at ss_cold.

.. list-table::
   :header-rows: 1

   * - Seed
     - Count at tt
     - Trips with a pulse before Done, tt
     - Shortest gap after a trip, tt (ns)
     - Count at ss_cold
     - Trips with a pulse before Done, ss_cold
     - Shortest gap after a trip, ss_cold (ns)
   * - 2001
     - 146
     - 3
     - 7.04
     - 146
     - 2
     - 7.04
   * - 2002
     - 147
     - 3
     - 4.32
     - 147
     - 3
     - 4.32
   * - 2003
     - 147
     - 2
     - 2.61
     - 147
     - 2
     - 2.61
   * - 2004
     - 145
     - 1
     - 5.34
     - 145
     - 1
     - 5.34
   * - 2005
     - 148
     - 4
     - 2.51
     - 147
     - 4
     - 4.99
   * - 2006
     - 145
     - 1
     - 9.66
     - 145
     - 1
     - 9.66
   * - 2007
     - 145
     - 1
     - 4.70
     - 145
     - 1
     - 4.70
   * - 2008
     - 145
     - 1
     - 6.54
     - 145
     - 1
     - 6.54
   * - 2009
     - 148
     - 4
     - 2.72
     - 147
     - 2
     - 2.72
   * - 2010
     - 149
     - 4
     - 4.65
     - 148
     - 4
     - 4.65

Summary
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim
     - Mean count
     - Decision window, least to most
     - Mean window
     - Trips with a pulse before Done
   * - tt
     - 4.936 uA
     - 146.5
     - 11.84 to 12.19 ns
     - 11.96 ns
     - 24 of 120
   * - ss_cold
     - 5.520 uA
     - 146.2
     - 10.62 to 10.91 ns
     - 10.71 ns
     - 21 of 120

At a mean 20 Mcps the random frames count 2.2 to 2.5 more than 144 on average, 1.5 to 1.7 %,
which stays well inside the specification's 10 %. A photon arrives inside the window after
a trip with a probability of about 1 - exp(-20 Mcps x (12 - 2.5) ns) = 0.17, so the twelve
trips of a frame add about 2.1 counts, close to what the frames show. In 14 of the 20 frames
the extra count equals the number of trips with a pulse inside the window. Seed 2003 gained one
more at both corners, and seed 2010 at tt and seed 2009 at ss_cold one more each. Seed 2001 at
tt and seed 2005 at ss_cold gained one less, because a pulse that rose inside a window charged
stage one for only part of its width. The window is shorter at ss_cold, whose trim sets a larger
bias current. The bias shrinks with the rate, since the window stays fixed while the gaps grow.
The periodic counts of the sign-off benches stay exact, because a pulse at 20 Mcps comes 40 ns
after the fall, well beyond the window.

A frame can also count one more at its end. The count takes every pulse that rose before WE,
and WE follows the rise of stage two's last step by stage two's decision time. In seed 2010 the
next pulse rose 21.46 ns after the last step's rise, which the frame at tt counted (149) and the
frame at ss_cold did not (148), as in the earlier record.

Changes from the earlier record
-------------------------------

This run is on the macro with the reset switch of two 1 um fingers, whose drain junction on HOLD
is about half the earlier 2 um fingers'. The trim moved from 4.950 to 4.936 uA at tt and from
5.534 to 5.520 uA at ss_cold, and the mean decision window shrank from 12.55 to 11.96 ns at tt
and from 11.05 to 10.71 ns at ss_cold. Each hold node is 0.26 fF lighter (``make loads``), and
no run was made to separate that from the other changes of the reset switch. The mean counts moved from 146.7 to 146.5 at tt and
from 146.3 to 146.2 at ss_cold. Seed 2001 at tt counts 146 in place of 148.
