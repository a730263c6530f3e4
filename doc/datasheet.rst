Photon counter channel
======================

The channel counts the SPAD pulses of one pixel of a SKY130 SPAD line sensor and asserts write
enable (WE) once 144 pulses (RANGE low) or 576 pulses (RANGE high) have arrived since the last
CLEAR. It counts charge in two stages. Each stage steers a 5 uA mirror current into a 2 pF MIM
hold capacitor for the length of a 10 ns pulse, so its held voltage climbs by 25 mV a pulse, and
an open-loop comparator compares that voltage with a threshold placed half a step below the step
that must trip it. Stage one trips on its 11th pulse in the low range and on its 23rd in the high
range. Its Done latch then steers the next pulse into stage two and resets stage one during that
pulse, so stage two gains one step of the pulse's own width for every 12 (24) pulses. Stage two
trips on its 12th (24th) step and sets WE, which holds until CLEAR. The count is therefore
(11 + 1) x 12 = 144 or (23 + 1) x 24 = 576.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 24 44

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - Single supply
   * - SPAD
     - input
     - CMOS
     - SPAD pulses, active high, 10 ns wide, at least 2 ns low between pulses
   * - CLEAR
     - input
     - CMOS
     - Frame clear, active high, at least 10 ns
   * - RANGE
     - input
     - CMOS
     - Low for 144 pulses, high for 576, taken at CLEAR
   * - IBIAS
     - current input
     - 0.3 V to VDD - 0.5 V at the pin
     - Bias current of about 5 uA, sunk by the system and trimmed
   * - VREF1L
     - analog input
     - 262.5 mV
     - Stage one's low-range threshold, 10.5 steps
   * - VREF1H
     - analog input
     - 562.5 mV
     - Stage one's high-range threshold, 22.5 steps
   * - VREF2L
     - analog input
     - 287.5 mV
     - Stage two's low-range threshold, 11.5 steps
   * - VREF2H
     - analog input
     - 587.5 mV
     - Stage two's high-range threshold, 23.5 steps
   * - WE
     - output
     - CMOS, 20 fF load
     - Write enable, asserted when the count is reached and held until CLEAR
   * - DONE1, HOLD1, HOLD2
     - output
     - observation only
     - Stage one's Done and both hold nodes, for testbenches. Leave them unloaded in use.

Layout
------

.. figure:: channel_layout.png

   The channel macro as drawn by ``layout/channel.py``, drawn from its GDS by ``make picture``:
   stage one at the top, mirrored, the bias block in the middle and stage two at the bottom.

The channel is one drawn macro, ``counter``, placed side by side once per pixel. It is 70.50 um
wide, which is the sensor's pitch, and 138.41 um tall, and it covers 9757.6 um2
(``counter.area_um2`` of ``signoff run signoff/channel.toml``). The column is mirror-symmetric
about the bias block, so both main mirror devices sit next to the bias reference. Positions below
are measured from the macro's lower left corner, along the edge for an edge pin.

.. list-table::
   :header-rows: 1
   :widths: 16 22 26 36

   * - Pin
     - Edge
     - Layer
     - Track
   * - VDD
     - top and bottom
     - met5, 1.6 um stripe
     - x 69.00 um, full height
   * - VSS
     - top and bottom
     - met5, 1.6 um stripe
     - x 64.70 um, full height
   * - SPAD
     - top
     - met2
     - x 3.60 um
   * - WE
     - bottom
     - met2
     - x 23.30 um
   * - IBIAS
     - bottom
     - met4
     - x 0.60 um
   * - CLEAR
     - left and right
     - met3
     - y 137.41 um
   * - RANGE
     - left and right
     - met3
     - y 136.60 um
   * - VREF1L
     - left and right
     - met3
     - y 135.81 um
   * - VREF1H
     - left and right
     - met3
     - y 135.00 um
   * - VREF2H
     - left and right
     - met3
     - y 1.80 um
   * - VREF2L
     - left and right
     - met3
     - y 1.00 um
   * - DONE1, HOLD1, HOLD2
     - inside, labelled only
     - met2, met4, met4
     - observation nets; leave them unconnected

CLEAR, RANGE and the four VREF pins are buses that run on one track from the left edge to the
right edge, so neighbouring macros join them by abutment. VDD and VSS stop short of the left and
right edges. Each channel must take its supply from the sensor's rails at the ends of its own
stripes, never through its neighbours. The LEF abstract is written by Magic from the GDS (``make
lef``). Two macros at the pitch, with their buses joined, pass DRC and LVS as the cell
``counter_pair`` of ``signoff/channel.toml``. The pitch misses the aim of 40 um, because both
stages keep stage one's floor plan, with the MIM beside the comparator and the hold-node
switches.

Function
--------

After power-up, apply IBIAS and wait at least 3 us before the first CLEAR. VBP settles with a
time constant of about 240 ns, and pulses that start 0.5 us after IBIAS is applied see their steps
drift by 1.5 %. The latches have no defined power-up state, so assert CLEAR before the first
frame.

A frame runs as follows.

1. CLEAR sets the internal clear (CLRI). CLRI resets both hold capacitors to the reset level V0,
   clears Done and WE, blocks charging and opens the RANGE latch. After CLEAR falls, CLRI holds
   until both comparators read low, and then releases.
2. Each SPAD pulse charges stage one by one step while Done is low.
3. Stage one's held voltage crosses its threshold halfway through the 11th (23rd) pulse. The
   comparator rises, but the Done latch stays closed while SPAD is high, so the whole pulse
   charges stage one. Done rises when SPAD falls.
4. The next pulse is steered into stage two, which gains one step, while the reset switch returns
   stage one to V0. When that pulse falls, Done follows stage one's comparator back to low.
5. Stage two's held voltage crosses its threshold halfway through its 12th (24th) step, which is
   the last pulse of the count, and its comparator sets WE. WE blocks stage two's steering gate,
   so later pulses change nothing until the next CLEAR.

Done changes only while SPAD is low, so steering never changes inside a pulse. A pulse that
arrives while CLRI is high is not counted. Change RANGE before or during CLEAR. The RANGE latch
is open only while CLRI is high, so a change takes effect at the next CLEAR, and WE stays low when
RANGE changes with stage two holding 15 steps of the high range (``range_change``, WE under
0.2 mV at every corner and crossing).

Stepped thresholds
~~~~~~~~~~~~~~~~~~

You set each stage's threshold half a step below the step that must trip it, VREF1 at
(n1 - 0.5) x 25 mV and VREF2 at (n2 - 0.5) x 25 mV above VSS, with 25 mV the trimmed step.
Stage one then trips on its n1-th pulse and takes one more as the steered pulse, so with both
thresholds set before CLEAR, WE is asserted at (n1 + 1) x n2 pulses. The default levels give
12 x 12 = 144 and 24 x 24 = 576.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - VREF1 (steps)
     - VREF2 (steps)
     - Count
     - Simulated on transistors
   * - 10.5
     - 11.5
     - 144
     - ``count_low``, every corner
   * - 22.5
     - 23.5
     - 576
     - ``count_high``, every corner
   * - 4.5
     - 5.5
     - 36
     - ``threshold_step``, every corner, first pulse about 190 ns after CLEAR falls
   * - 0.5
     - 1.5
     - 4
     - ``threshold_step``, every corner, first pulse about 190 ns after CLEAR falls

n1 can be 1 to 23 and n2 1 to 24, which gives counts from 4 to 576. The top is set by the held
levels. Stage one reaches n1 + 1 steps and stage two n2 steps, 600 mV at most, which stays inside
the comparators' input range of 0 to 0.65 V at ss_cold and the current switch's headroom rows at
HOLD 0.65 V at every corner. The bottom (VREF1 at 12.5 mV, VREF2 at 37.5 mV) was simulated at
every corner, with V0 between -8 and 0 mV. Other points between were not simulated.

With VREF1 at half a step, when stage one holds a step as CLEAR comes, CLRI holds well past
CLEAR's fall, and a frame whose first pulse came 2 ns after CLEAR's fall did not count that pulse
and counted one more. When VREF1 is that low, give the first pulse about 190 ns after CLEAR falls,
as the table's runs did.

A global timer can lower the count threshold during a frame by lowering VREF2. Keep VREF1
unchanged within a frame, because a change of VREF1 mid-frame makes the total depend on when it
came. When VREF2 falls below stage two's held level, the comparator sets WE with no pulse, within
60 ns through the 5 kohm and 1 pF source (31 to 35 ns measured with half a step of overdrive).
A VREF2 half a step above the held level keeps WE low. WE then comes at

    (n1 + 1) x n2 + j pulses,

where n2 is the new threshold in steps rounded up and j (0 to n1) is what stage one holds at that
moment, which the sensor does not read. The error is at most n1 / ((n1 + 1) n2), under 10 % for
n2 of 10 or more. After a frame that such a step ended, with stage two far above the lowered
threshold, CLRI can hold up to 8.5 ns past CLEAR's fall (one run at ff_hot), so give the first
pulse of the next frame 10 ns after CLEAR falls in this use.

Standby
~~~~~~~

You can remove IBIAS between frames to save supply current. Raise CLEAR before IBIAS falls, and
hold it high until at least 2 us after IBIAS returns. CLRI then holds WE and Done low, keeps both
hold capacitors at V0 and blocks charging, so WE stays under 1 mV throughout. The held levels are
lost, and the next frame starts when CLEAR falls. With the sink's current off, its 10 Mohm still
draws 0.10 to 0.17 uA from the IBIAS pin, which rests at 0.96 V (ss_cold) to 1.69 V (ff_hot). The
mirrors then run at a few percent of their current, every comparator output and logic input
rests at a rail, and the channel draws 2.9 uA at tt and 4.9 uA at ff_hot (``standby``). A sink
with a higher off-state resistance draws less.

Hold leakage
~~~~~~~~~~~~

Stage two holds its level for a whole frame, so its net leakage sets how dim the light may be.
The reset switch leaks out of HOLD and the HOLD-leg cascode's drain junction leaks in. The table
gives the net current out of each hold node on the macro, 15 ms after the level was set
(``reset_leakage``). The share of each device is in ``doc/hold_leakage.rst``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Where
     - At 0.575 V
     - At 0.025 V
     - Limit
   * - tt, 27 C
     - +2.1 fA
     - -9.6 fA
     -
   * - tt, 37 C
     - +11.5 fA
     - -7.8 fA
     - 20 fA
   * - ss, 1.62 V, 37 C
     - +3.6 fA
     - -9.9 fA
     - 20 fA
   * - ff, 1.98 V, 37 C
     - +29.1 fA
     - -1.5 fA
     - 20 fA, missed
   * - ff_hot, 85 C
     - +0.97 pA
     - +0.03 pA
     - 1.75 pA

Stage two's leakage has a share of 0.1 step of its exact-count margin (2.5 mV, 5 fC on 2 pF).
A frame of T seconds keeps within that share while the net leakage stays under 5 fC / T, so
20 fA allows frames of 0.25 s and 0.97 pA at ff_hot frames of 5.2 ms. The trip margins that
``count_low`` and ``count_high`` print at 1.62 and 1.98 V at tt leave at least 0.41 step on
each side of each threshold, more than the share (CI run on commit 21b0058).

After each step, the cascode's source node gives the charge that lifted it back to HOLD over
milliseconds, about 0.1 mV a decade of time (0.58 mV from 200 ns to 20 ms at tt and 37 C,
``hold_tail``). A step is therefore up to 2 % larger when the next one comes much later, and a
low-range frame at 1 kcps gains about 0.2 step over stage two's 11 steps. The model does not
carry this, and it stands as an open item.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Parameter
     - Value
     - Shown by
   * - CLEAR width
     - at least 10 ns
     - Frame B of ``count_low`` follows a 10 ns CLEAR and counts as frame A at every corner
   * - SPAD pulse width
     - 10 ns
     - The step and the IBIAS trim are set for 10 ns pulses
   * - SPAD low time between pulses
     - at least 2 ns
     - Random frames with gaps from 2.5 ns (see Random arrivals). Periodic frames were run with
       15 ns low or more.
   * - First SPAD pulse after CLEAR falls
     - 2 ns or later at the default thresholds; stepped thresholds, see Stepped thresholds
     - Frame B of ``count_low``, every corner
   * - Highest periodic rate, exact count
     - 20 Mcps
     - Low range at every corner, high range at tt and ss_cold
   * - Periodic rate goal, exact count
     - 40 Mcps
     - Low range at tt only
   * - Longest frame with an exact count at ff_hot
     - 65 ms (low range), 37 ms (high range)
     - The model's hold record (see Model), periodic pulses at 85 C, with parameters from the macro's extraction
   * - CLEAR high after IBIAS returns from standby
     - at least 2 us
     - ``standby``: a low-range frame counts 144 after 0.75 us at tt and 0.5 us at ss_cold (0.5 us
       gave 145 at tt), and after 2 us at ff_hot
   * - VREF2 lowered within a frame to WE
     - at most 60 ns
     - ``threshold_step``: 31 to 35 ns with half a step of overdrive, every corner

The benches named here ran in the CI run of 2026-12-21 (see Results). Both stages' steps scale
with the pulse width, so by hand the count goes roughly as the inverse square of the width. Only
10 ns pulses were simulated.

Random arrivals
~~~~~~~~~~~~~~~

In use, SPAD pulses arrive at random. The decision window is the time from the fall of the pulse
that trips stage one to the rise of Done. A pulse that rises inside it charges stage one once
more, and the frame counts one more. Seeded Poisson frames at a mean 20 Mcps in the low range,
with a front end that leaves at least 2.5 ns from a fall to the next rise (0.5 ns of fall and
2 ns low), gave the figures below on the flat extraction of the drawn channel macro (``make
random``, ``signoff run corners/random.toml --only spec -v -j 2``, 2026-12-21, recorded in
``doc/random_arrivals.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision window, least to most
     - Mean count, 10 frames
     - Mean count error
   * - tt
     - 12.42 to 12.76 ns
     - 146.7
     - +2.7
   * - ss_cold
     - 10.96 to 11.20 ns
     - 146.3
     - +2.3
   * - ff_hot
     - not simulated on transistors
     - not simulated on transistors
     - +2.4 in the model (40 frames)

At a mean rate r and a window w, a low-range frame gains about 12 x (1 - exp(-r (w - 2.5 ns)))
counts, which is 2.2 at 20 Mcps and 12.5 ns. The bias falls with the rate, because the window
stays fixed while the gaps grow. Periodic pulses at 20 and 40 Mcps leave 40 and 15 ns from each
fall to the next rise, beyond the window, so they count exactly. The high range has 24 trips of
stage one in a frame and was not run with random arrivals on transistors. The model's rate
record (see Model) gives the bias from 1 kcps to 40 Mcps in both ranges: +2.0, +2.0 and +2.4 at
20 Mcps in the low range at tt, ss_cold and ff_hot over 40 frames of other seeds. On the ten
seeds above the model counts a mean of 146.7 at tt and 146.5 at ss_cold.

Pulse across the fall of CLEAR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A SPAD pulse that is still high when CLRI releases charges stage one for the rest of the pulse
only, so stage one starts the frame with a partial step, and the frame counts that much less. A
10 ns pulse leaves less than one step and moves the count by at most one. A longer high time
moves it further. With SPAD held high from 20 ns before to 40 ns after a 10 ns CLEAR, stage one
held 3.91 steps when the pulse ended, and the 10 ns pulses at 20 Mcps that followed counted 140
to WE at tt (``make straddle``, ``signoff run corners/straddle.toml``, 2026-12-21, on the
extracted stage one beside the schematic stage two; not run again on the macro). If you need the
first frame exact, hold the SPAD front end off across the fall of CLEAR.

Electrical
----------

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Parameter
     - Value
     - Shown by
   * - Supply voltage
     - 1.62 to 1.98 V
     - Counts unchanged at both ends at tt
   * - Supply connection
     - Each channel from the rails at its own stripes' ends, never chained through neighbours
     - The two-channel cell's LVS, whose supplies join only outside the cell
   * - VREF sources' ground against each channel's VSS
     - Within 1.25 mV (0.05 step), either sign
     - 144 and 144 (low range), 576 and 576 (high range) at 20 Mcps, tt, with the ground 1.25 mV
       below and above VSS (``make vref-ground``, 2026-12-21, ``doc/vref_ground.rst``)
   * - Supply current at 1 Mcps, IBIAS included
     - 82.6 uA at tt
     - ``supply``, tt only
   * - IBIAS trim range
     - 3.5 to 6.5 uA
     - The trim fails outside it
   * - IBIAS after trim
     - 4.936 uA (tt), 5.520 uA (ss), 4.379 uA (ff)
     - ``count_low`` at each corner
   * - IBIAS pin voltage at 5 uA
     - 0.667 V (ss, -40 C) to 1.307 V (ff, 85 C)
     - ``bias_headroom``, corners and crossings
   * - Step after trim
     - 25.00 mV (stage one), 25.04 mV (stage two)
     - ``count_low`` at tt, 0.18 % apart; at most 0.19 % (ff_hot) against 0.4 % (row ``step_match``)
   * - Comparator decision, 1.25 mV overdrive
     - 35.7 ns at worst (ss_cold)
     - ``comparator_block``
   * - Comparator recovery from one step above
     - 5.1 ns at worst
     - ``comparator_block``
   * - Supply current in standby, IBIAS sink's current off, CLEAR high
     - 2.9 uA (tt), 4.9 uA (ff_hot)
     - ``standby``, mean of the last 5 us of 19 us in standby; limit 7.7 uA
   * - Net hold-node leakage, 37 C
     - 11.5 fA (tt), 9.9 fA (ss), 29.1 fA (ff) at worst, each stage
     - ``reset_leakage`` at 37 C (see Hold leakage)
   * - Net hold-node leakage, ff_hot
     - 0.97 pA at worst, each stage
     - ``reset_leakage``

The figures come from the CI run of 2026-12-21 (see Results), and the IBIAS pin range also from
``make crossings`` on the same day (``doc/crossings.rst``).

Trim
~~~~

The step depends on IBIAS, on the hold capacitance and on the pulse width, so IBIAS is trimmed.
At 27 C and 1.8 V, IBIAS is found by a secant search so that the mean of stage one's held
voltages after 22 and 23 pulses (RANGE high, 20 Mcps) equals 562.5 mV, which centres the tightest
trip. VREF1H is parked at VDD during the search, so that stage one cannot trip and reset itself.
The search stops within 20 uV, and it fails when IBIAS leaves 3.5 to 6.5 uA, when it does not
converge, or when Done rises. The same IBIAS then serves both stages, both ranges, and every
supply and temperature. The testbenches trim once for each process corner, and every count in
this datasheet is taken after that trim.

Source impedances
~~~~~~~~~~~~~~~~~

Every testbench drives the channel through the source impedances below, and the figures hold for
them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Source or load assumed
   * - SPAD
     - 200 ohm, 0.5 ns edges
   * - CLEAR, RANGE
     - 1 kohm, 1 ns edges
   * - VREF1L, VREF1H, VREF2L, VREF2H
     - 5 kohm, with 1 pF of bus to VSS
   * - IBIAS
     - Current sink with 10 Mohm and 0.5 pF in parallel
   * - VDD
     - 1 ohm
   * - WE
     - 20 fF load

Results
-------

Each locked row of the channel and of its drawn blocks is listed below with its result. "Every
corner" means tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The channel is simulated from the flat
extraction of the drawn macro (Magic, wiring capacitance). The block rows simulate each drawn
block's own extraction, with the others as its fixture. Every figure comes from the clean-clone
runs of ``.ci/run`` on 2026-12-21 (commits 21b0058 and bf2b05f, the same figures), which ran
``signoff run`` on
``signoff/counter.toml``, ``signoff/channel.toml``, ``signoff/stage1.toml``,
``signoff/stage2.toml`` and ``signoff/bias.toml``. The last four ended ``SIGNOFF PASS``, and
``signoff/counter.toml`` ended ``SIGNOFF OPEN`` on the two hold-leakage rows at ff and 37 C only.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 10 12 14

   * - Row
     - Figure
     - Limit
     - Result
     - Where
     - Source
   * - ``total_count_low``
     - Total count, low range
     - 129.6 to 158.4
     - 144
     - every corner
     - extracted channel
   * - ``total_count_high``
     - Total count, high range
     - 518.4 to 633.6
     - 576
     - every corner
     - extracted channel
   * - ``rate_error_20mcps``
     - Count at 20 Mcps less count at 5 Mcps, low range
     - 0
     - 0
     - every corner
     - extracted channel
   * - ``count_low_supply``
     - Total count, low range, at 1.62 and 1.98 V
     - 144
     - 144
     - tt
     - extracted channel
   * - ``count_high_supply``
     - Total count, high range, at 1.62 and 1.98 V
     - 576
     - 576
     - tt
     - extracted channel
   * - ``count_high_typical``
     - Total count, high range, 1.8 V
     - 576
     - 576
     - tt
     - extracted channel
   * - ``function_typical``
     - Total count, low range, 1.8 V, exact
     - 144
     - 144
     - tt
     - extracted channel
   * - ``function_corners``
     - Frame right after a 10 ns CLEAR less the first frame
     - 0
     - 0
     - every corner
     - extracted channel
   * - ``trip_sigma_stage1``
     - Trip point sigma, stage one, high range, untrimmed
     - at most 0.35 step
     - 0.220 step
     - tt, 30 samples
     - extracted channel
   * - ``trip_sigma_stage2``
     - Trip point sigma, stage two, high range, untrimmed
     - at most 0.35 step
     - 0.137 step
     - tt, 30 samples
     - extracted channel
   * - ``droop_stage1``
     - Held voltage droop over 200 us, stage one
     - at most 0.5 step
     - 0.010 step
     - ff_hot
     - extracted channel
   * - ``droop_stage2``
     - Held voltage droop over 200 us, stage two
     - at most 0.5 step
     - 0.008 step
     - ff_hot
     - extracted channel
   * - ``supply_current``
     - Supply current at 1 Mcps, IBIAS included
     - at most 100 uA
     - 82.6 uA
     - tt
     - extracted channel
   * - ``lost_count_40mcps`` (stretch)
     - Count at 40 Mcps less count at 5 Mcps, low range
     - 0
     - 0
     - tt
     - extracted channel
   * - ``channel_count_20mcps``
     - SPAD pulses from CLEAR to WE, low range, 20 Mcps, macro's own configuration
     - 144
     - 144
     - every corner
     - extracted channel
   * - ``stage1_second_done``
     - SPAD pulses from CLEAR to stage one's second Done, low range, 20 Mcps
     - 23
     - 23
     - every corner
     - extracted stage one
   * - ``stage2_steps_to_we``
     - Steered pulses from CLEAR to WE, low range, 20 Mcps
     - 12
     - 12
     - every corner
     - extracted stage two
   * - ``bias_switch_headroom``
     - Main mirror VSD less its saturation voltage, HOLD at 0.65 V, extracted bias block
     - at least 50 mV
     - 239 mV
     - ss_cold
     - extracted bias block

The project rows hold at every corner as well, but for the hold leakage at ff and 37 C (see Hold
leakage). Stage two's measured step lies within 0.19 % of stage one's (``step_match``, limit
0.4 %). Each hold node leaks 0.97 pA net at ff_hot at the high-range top (limit 80 pA, aim
1.75 pA). The comparator decides in 21.9 ns at 5 mV and in 35.7 ns at 1.25 mV of overdrive,
recovers in 5.1 ns and has a first stage of 12.4 uA (worst at ss_cold). These block benches
simulate the comparator's wire-loaded view and the bias schematic. The two model rows are under
Model.

Model
-----

A real-number SystemVerilog model of both stages (``model/``) carries the records that are too
long for transistors. Its parameters come from block benches at each corner after the trim: the
current switch alone, the comparator alone (offset, and decision time at 0.5 to 20 mV of
overdrive), each stage's hold node (V0, capacitance and leakage) and the latch and gates (the
Done latch's window around a SPAD edge, the comparator's lag in the stage, the reset's release
after the steered pulse and CLRI's release after CLEAR). The ``model`` bench compares each
stage's low-range trip point in the model with the same stage on transistors, found by lowering
VREF until Done (stage two, WE) first rises within the tripping pulse's count, on the flat
extraction of the drawn channel macro. The figures at tt come from the CI run (see Results), the
others from ``make model-parameters`` (``signoff run corners/model.toml --only spec -v -j 2``) on
2026-12-21, on the same macro.

.. list-table::
   :header-rows: 1
   :widths: 22 24 12 10 12 20

   * - Row
     - Figure
     - Limit
     - Result
     - Where
     - Source
   * - ``model_trip_stage1``
     - Model trip point against transistors, stage one, low range
     - at most 0.2 step
     - 0.0001 step
     - tt
     - model against the extracted channel
   * - ``model_trip_stage2``
     - Model trip point against transistors, stage two, low range
     - at most 0.2 step
     - 0.022 step
     - tt
     - model against the extracted channel

The same figures are 0.073 and 0.107 step at ss_cold, 0.023 and 0.017 step at ff_hot, and 0.0002
and 0.022 step at tt and 37 C (``make model-parameters`` on commit 5223c13, 2026-12-21). At ss_cold
the model's step, from its switch deck on the wire-loaded current switch and the bias schematic,
is 0.6 % shorter than the macro's staircase, so its trips lie late. The model's hold leakage is
piecewise linear through the net currents at 25, 150, 300 and 575 mV. The model's records are in
``doc/model_records.rst`` (``make records``, 2026-12-21). Their main results are these.

- Random arrivals. The count error grows with the mean rate from about 1 Mcps on, because a
  pulse inside the decision window after a stage-one trip is taken by stage one once more. At
  20 Mcps in the low range the model gives +1.93 counts at tt, +1.75 at ss_cold, +2.20 at
  ff_hot and +1.93 at tt and 37 C, with a spread of 1.2 to 1.6. The high range, with twice as
  many trips of stage one a frame, gives about twice that. On the ten transistor frames of
  ``make random`` at tt and ss_cold, 18 of the 20 frames count the same in the model. Seed 2010
  at ss_cold counts one more in the model, from a pulse that follows stage two's last step
  closely, which the model's later WE takes; the record's margin test looks at stage-one trips
  only, so it lists this frame as a miss, and ``make records`` fails on it.
- Hold time. Stage two holds its level for a whole frame, so its leakage sets the slowest light.
  With periodic pulses the count stays exact for periods up to 452 us in the low range (frames
  of 65 ms) and 65 us in the high range (37 ms) at ff_hot, and for tens of ms or more at tt and
  at tt and 37 C. Beyond that stage two needs one more step and the count gains 12 (24), or at tt
  loses them. Low-range transistor frames at ff_hot count 156 at 600 us and 1 ms a pulse, as the
  model does. The frame below the limit, at 350 us, was refused by its bench's solver check and
  stands open. The discharge of the cascode's source node after each step is not in the model.

.. figure:: rate.png

   Count error against mean rate from the model's rate record (40 frames a rate, Poisson
   arrivals with 12.5 ns from rise to rise at least), with the transistor frames of ``make
   random`` at 20 Mcps. Rate record of ``make records`` on 2026-12-21. The scale is linear within
   one count and logarithmic beyond.

Dynamic range
-------------

A frame counts correctly when it lies within one count of 144 (low range) or within 1 % of 576
(high range). The dynamic range is 20 log10 of the highest over the lowest mean rate at which
every frame of the model's records does so, periodic or Poisson (40 seeded frames a rate), from
100 cps to 40 Mcps. The figures come from ``make records`` on 2026-12-21, with the packages that
``make model-parameters`` wrote on commit 5223c13 (``doc/model_records.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Periodic light
     - Poisson light
   * - tt, 37 C
     - Low
     - 100 cps or less to 40 Mcps or more, 112 dB or more
     - 100 cps or less to 2.3 Mcps, 87 dB or more
   * - tt, 37 C
     - High
     - 100 cps or less to 40 Mcps or more, 112 dB or more
     - 100 cps or less to 5.9 Mcps, 95 dB or more
   * - ff_hot
     - Low
     - 2.37 kcps to 40 Mcps or more, 84 dB or more
     - 2.6 kcps to 2.3 Mcps, 59 dB
   * - ff_hot
     - High
     - 17.8 kcps to 40 Mcps or more, 67 dB or more
     - 17.8 kcps to 5.9 Mcps, 50 dB

The low end is set by hold leakage, and the Poisson upper end by pulses that land inside the
decision window after a stage-one trip. Periodic light counts exactly up to 40 Mcps, the top of
the records, and at 37 C both ranges count exactly down to 100 cps, the bottom of the records,
so those figures are lower bounds. The dim end at 37 C is the model's: the discharge of the
cascode's source node after each step is not in the model, and it adds about 0.2 step to a
low-range frame at 1 kcps on transistors.

Stability and start-up
----------------------

The channel has no feedback amplifier and no self-biased block. The comparators run open loop,
and every bias (VBP, VBPC and VBN) is derived from the IBIAS current by mirrors and diodes, so
the design has no loop that could oscillate and no zero-current state to leave. No stability or
start-up row applies. A change that adds a feedback amplifier or a self-biased block must add its
row.

Noise
-----

Both figures below are estimates. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise of this clocked circuit is estimated from the hold node's kT/C
and from a ``.noise`` analysis of the comparator at a fixed operating point.

The reset switch leaves kT/C of noise on the hold node each time it opens, once in every cycle of
a stage. The table gives the square root of kT/C, computed by hand.

.. list-table::
   :header-rows: 1

   * - Hold node
     - Temperature
     - kT/C noise
     - In steps of 25 mV
   * - 2.0 pF
     - 27 C
     - 45.5 uV rms
     - 0.0018
   * - 2.0 pF
     - 85 C
     - 49.7 uV rms
     - 0.0020
   * - 1.78 pF (capacitors low)
     - 85 C
     - 52.7 uV rms
     - 0.0021

The comparator's input-referred noise comes from ``benches/comparator_noise.sp``, the wire-loaded
comparator with its bias block at 5 uA, both inputs at the threshold and the hold-node input
moved to the comparator's own switching point (1.0 to 1.5 mV below the threshold in these runs).
The noise is integrated from 10 Hz to 25 MHz. The upper limit is the noise bandwidth of a 20 ns
window, near the fastest decision, over which the comparator averages its input. The figures come
from the Figures run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Density at 1 kHz
     - Density at 1 MHz
     - Total, 10 Hz to 25 MHz
   * - tt
     - 262.5 mV
     - 256 nV/rtHz
     - 37.5 nV/rtHz
     - 183 uV rms
   * - tt
     - 562.5 mV
     - 263 nV/rtHz
     - 38.7 nV/rtHz
     - 189 uV rms
   * - ss_cold
     - 262.5 mV
     - 228 nV/rtHz
     - 30.8 nV/rtHz
     - 150 uV rms
   * - ss_cold
     - 562.5 mV
     - 236 nV/rtHz
     - 32.7 nV/rtHz
     - 159 uV rms
   * - ff_hot
     - 262.5 mV
     - 275 nV/rtHz
     - 42.9 nV/rtHz
     - 209 uV rms
   * - ff_hot
     - 562.5 mV
     - 279 nV/rtHz
     - 43.7 nV/rtHz
     - 213 uV rms

The white floor sets most of the total. Together with kT/C, the worst case is about 220 uV rms
(0.009 step), far below the trip sigma of 0.18 step from mismatch. The smallest overdrive for
which the comparator's decision is budgeted, 1.25 mV, is 5.7 times that figure. The noise of
the system's VREF source is not included. With the testbenches' 5 kohm and 1 pF it would add 9.1 nV/rtHz, or
about 42 uV rms over the same band. The charge noise of the current switch in each pulse was not
estimated.

Figures
-------

``doc/figures.py`` draws the figures below from the runs named in each caption. Run ``make
figure-data`` to repeat the Figures and Trip runs, and then ``make figures`` to redraw. The script
fails, naming the missing or garbled file, when a run's data is absent, and it draws no figure
from it. The three figures below were drawn from runs on the extracted stage one beside the
schematic stage two, before the channel was drawn as one macro, and were not drawn again on it.

.. figure:: staircase.png

   Held voltages of stage one and stage two in one low-range frame at tt, 5 Mcps, after the trim
   (4.963 uA), up to WE, with VREF1L and VREF2L. Bench ``staircase`` of the Figures run
   (``signoff run corners/figures.toml --only spec -v -j 2``, 2026-12-21), which counted 144.

.. figure:: trip.png

   Trip points of the 30 mismatch samples of ``trip`` at tt, high range, untrimmed at 5.0 uA, less
   the nominal 22.5 and 23.5 steps. The untrimmed step is about 25.3 mV, so the samples centre
   below the nominal trip. Trip run (``signoff sim signoff/counter.toml trip --corner tt -j 2``,
   2026-12-21). The script checks each sigma against the one that signoff judged.

.. figure:: droop.png

   Change of each stage's held levels at the high-range top and at one step over 200 us of hold
   at ff_hot, in each stage's own untrimmed step (28.6 mV). Every level rises by about 0.006 step
   in the first 10 us, and the droop rows read the change from the start of the hold. Bench
   ``droop`` of the Figures run (``signoff run corners/figures.toml --only spec -v -j 2``,
   2026-12-21), whose figures equal those of ``signoff sim signoff/counter.toml droop --corner
   ff_hot`` on the same day.

The figure of count error against mean rate (``rate.png``) is drawn from the model's rate record
with the transistor frames of ``make random`` beside it, and is shown under Model.
