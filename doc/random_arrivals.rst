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
of ``make random`` with two jobs (``benches/random_frames.py``), run on 2026-12-21 (log
``build/random.log``, 714 s). Every frame simulates the flat extraction of the drawn channel
macro (``build/gds/counter.gds``, extracted by Magic with its wiring capacitance), so stage two
and the bias block are their extractions, where the earlier record used the extracted stage one
with both as wire-loaded schematics. The run was made before the count benches took
``abstol=1e-10``, so the frames ran with ``klu method=gear trtol=1`` at the default abstol of 1
pA.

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
     - 148
     - 4
     - 7.81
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
     - 148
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
     - 4.950 uA
     - 146.7
     - 12.42 to 12.76 ns
     - 12.55 ns
     - 25 of 120
   * - ss_cold
     - 5.534 uA
     - 146.3
     - 10.96 to 11.20 ns
     - 11.05 ns
     - 21 of 120

At a mean 20 Mcps the random frames count 2.3 to 2.7 more than 144 on average, 1.6 to 1.9 %,
which stays well inside the specification's 10 %. A photon arrives inside the window after
a trip with a probability of about 1 - exp(-20 Mcps x (12.5 - 2.5) ns) = 0.18, so the twelve
trips of a frame add about 2.2 counts, close to what the frames show. In 16 of the 20 frames
the extra count equals the number of trips with a pulse inside the window. Seed 2003 gained one
more at both corners, seed 2010 at tt one more, and seed 2009 at ss_cold one more. The window is
shorter at ss_cold, whose trim sets a larger bias current. The bias shrinks with the rate, since
the window stays fixed while the gaps grow. The periodic counts of the sign-off benches stay
exact, because a pulse at 20 Mcps comes 40 ns after the fall, well beyond the window.

A frame can also count one more at its end. The count takes every pulse that rose before WE,
and WE follows the rise of stage two's last step by stage two's decision time, 22.6 ns at tt and
21.4 ns at ss_cold in seed 2010. In that frame the next pulse rose 21.46 ns after the last step's
rise. WE rose 1.15 ns after that pulse at tt, so the frame counted 149, and 0.08 ns before it at
ss_cold, so it counted 148. These times come from one frame of seed 2010 at each corner run
again with the recorded trim and WE saved, only to find the cause, and they
counted as recorded.

Changes from the earlier record
-------------------------------

The earlier record, on the extracted stage one with stage two and the bias block as wire-loaded
schematics, counted 148 for seed 2010 at tt. On the macro, with the extracted stage two in place
of its wire-loaded schematic, WE comes at least 1.15 ns later after stage two's last step, so it
now follows the next pulse's rise in that frame, as above. At ss_cold seeds 2005 and 2009 lost
one trip with a pulse before Done each (5 to 4 and 3 to 2, 23 to 21 in all) with the same
counts, because the window at ss_cold is 0.23 ns shorter than before (mean 11.28 to 11.05 ns)
and a pulse that rose just inside it now rises just after Done. The trim on the macro is 4.950
uA at tt and 5.534 uA at ss_cold, against 4.963 and 5.565 uA on stage one's extraction, because
the trim now runs on the macro, with the extracted bias block and the macro's own wiring. The
mean counts are 146.7 at tt (146.6 before) and 146.3 at ss_cold (unchanged).
