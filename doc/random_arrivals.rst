Random arrivals
===============

SPAD pulses arrive at random in use, not periodically. When the pulse after a stage-one trip
comes before Done has risen, stage one takes it as a twelfth step, and the frame counts one
more. This record gives the size of that effect on the drawn stage one.

Each frame draws photon arrivals from a Poisson process at a mean 20 Mcps with a fixed seed.
The front end is non-paralysable: a photon within 12.5 ns of the last pulse's rise (its 10 ns
dead time, its 0.5 ns fall and the pin's least low time of 2 ns) is lost. The channel is
trimmed as in the count benches, set to the low range, and given 170 pulses, and the count is
the number of pulses that rose by WE. Seeds 2001 to 2010 were run at tt and ss_cold, and every
frame is kept. The figures come from ``make random`` (``benches/random_frames.py`` through
``signoff run corners/random.toml``) on 2026-12-21, on the extracted stage one with bias and
stage two as wire-loaded schematics. The script now also fails when a pulse that rose before WE
never reached the SPAD pin, as the count benches do. That check came after the recorded run, and
the frames were not run again with it.

Frames
------

The decision window runs from the tripping pulse's fall to Done's rise, on the trips where no
pulse rose in between. A trip with a pulse inside the window holds Done until that pulse ends.
The gap is the shortest time in the frame from a tripping pulse's fall to the next rise. The
arrivals depend on the seed alone, so the gaps are the same at both corners.

.. list-table::
   :header-rows: 1

   * - Seed
     - Count at tt
     - Trips with a pulse before Done, tt
     - Count at ss_cold
     - Trips with a pulse before Done, ss_cold
     - Shortest gap after a trip (ns)
   * - 2001
     - 148
     - 4
     - 146
     - 2
     - 7.81
   * - 2002
     - 147
     - 3
     - 147
     - 3
     - 4.32
   * - 2003
     - 147
     - 2
     - 147
     - 2
     - 2.61
   * - 2004
     - 145
     - 1
     - 145
     - 1
     - 5.34
   * - 2005
     - 148
     - 4
     - 148
     - 5
     - 2.51
   * - 2006
     - 145
     - 1
     - 145
     - 1
     - 9.66
   * - 2007
     - 145
     - 1
     - 145
     - 1
     - 4.70
   * - 2008
     - 145
     - 1
     - 145
     - 1
     - 6.54
   * - 2009
     - 148
     - 4
     - 147
     - 3
     - 2.72
   * - 2010
     - 148
     - 4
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
     - 4.963 uA
     - 146.6
     - 12.37 to 12.74 ns
     - 12.52 ns
     - 25 of 120
   * - ss_cold
     - 5.565 uA
     - 146.3
     - 11.17 to 11.45 ns
     - 11.28 ns
     - 23 of 120

At a mean 20 Mcps the random frames count 2.3 to 2.6 more than 144 on average, about 1.7 %,
which stays well inside the specification's 10 %. A photon arrives inside the window after
a trip with a probability of about 1 - exp(-20 Mcps x (12.5 - 2.5) ns) = 0.18, so the twelve
trips of a frame add about 2.2 counts, close to what the frames show. In 17 of the 20 frames
the extra count equals the number of trips with a pulse inside the window. Seed 2003 gained one
more at both corners, and seed 2005 at ss_cold one less. The window is shorter at ss_cold,
whose trim sets a larger bias current. The bias shrinks with the rate, since the window stays
fixed while the gaps grow. The periodic counts of the sign-off benches stay exact, because a
pulse at 20 Mcps comes 40 ns after the fall, well beyond the window.
