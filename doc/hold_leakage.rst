Hold leakage
============

Stage two holds its level for a whole frame, so its hold node's leakage sets the longest frame
that counts exactly. A bioluminescence frame at a few hundred counts a second lasts seconds, so
the hold node is designed for a net leakage of tens of femtoamperes at body temperature, and for
a tenth of the first design's leakage at ff_hot.

Five devices touch each hold node. The reset switch (two NMOS fingers) leaks out of HOLD through
its channel and its drain junction. The HOLD-leg cascode's drain is a p+ junction in the n-well at
VDD and leaks in. The off steering switch and the junctions on the cascode's source node (SH) feed
SH, and the SH return switch passes that current on to HOLD between pulses. The comparator's
input gate draws nothing that the models show.

Design
------

The reset switch is two fingers of 1 um at 0.18 um. In the kit's models the 1 um bin leaks about a
quarter of the 2 um bin's current per um at 37 C and under half at 85 C, and 0.18 um is the length
with the least off current, because the threshold falls at longer channels. The two fingers give
476 ohm at ss_cold, so the reset settles from 0.6 V to 0.5 mV within the 10 ns steered pulse.

The SH return switch (XMSR, minimum NMOS, gate on CHARGE_B) ties SH to HOLD whenever the current
switch is steered away. Left floating, SH held the charge that lifted it to the cascode's source
level, and gave it back to HOLD through the cascode's subthreshold channel for milliseconds after
each step. ``benches/hold_tail.sp`` steers four pulses into stage two and follows its level for
20 ms at tt and 37 C. On the macro of commit 5965ea9, with the 1 um reset fingers and SH still
floating, stage two rose 0.58 mV from 200 ns to 20 ms after the last pulse, about 0.1 mV a decade
of time. At that rate a low-range frame at 1 kcps gains about 0.2 step over its 11 stage-two
steps, and this tail was what the first leakage figures at tt read as a 0.1 to 0.2 pA inflow.
With the return switch, SH gives its charge back within the pulse's fall, so every step has the
same size whatever follows it. The same bench on the macro with the return switch reads -0.04 mV
over the 20 ms, which is the steady leakage (``make leakage``, row ``tail_37c``).

Net leakage on the macro
------------------------

``reset_leakage`` forces each hold node through its observation pin, 20 ms at 0.575 V (the
high-range top) and then 20 ms at 0.025 V (one step), and averages the last 5 ms of each level.
Positive current leaves HOLD. The figures come from ``signoff sim signoff/counter.toml
reset_leakage`` on the macro's extraction, 2026-12-21, stage one and stage two alike to 0.1 fA.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Where
     - At 0.575 V
     - At 0.025 V
     - Limit
   * - tt, 27 C
     - +4.7 fA
     - -6.5 fA
     -
   * - tt, 37 C
     - +17.3 fA
     - -3.2 fA
     - 20 fA
   * - ss, 1.62 V, 37 C
     - +9.4 fA
     - -4.5 fA
     - 20 fA
   * - ff, 1.98 V, 37 C
     - +35.5 fA
     - -0.2 fA
     - 20 fA, missed
   * - ff_hot, 85 C
     - +1.58 pA
     - +0.31 pA
     - 1.75 pA

The first design, with 2 um reset fingers and SH left floating, leaked 7.48 pA at ff_hot at 0.575 V
(``reset_leakage`` on that macro in the same session). At tt and 37 C it read +0.125 pA at 0.575 V
and -0.159 pA at 0.025 V in the deck's first window, 300 to 400 us after each level was set,
which was mostly the SH discharge described above.

The averaging window matters. At tt and 37 C, the first design's stage two read -0.194 pA from
300 to 400 us after its fall to one step and -0.008 pA from 35 to 40 ms. The new design reads
-3.2 fA in both windows (``hold_early_stage2_step_pa`` of ``reset_leakage``).

By device
---------

``make leakage`` runs ``benches/hold_leakage_devices.sp``, in which each device's HOLD terminal
has a source of its own, on the wire-loaded schematic views at the same two levels. Figures are in
fA, positive out of HOLD, at 0.575 V and at 0.025 V. The off steering switch and its junction feed
SH, so they reach HOLD through the return switch's channel and are listed as currents into SH.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - tt, 27 C
     - tt, 37 C
     - ff_hot
   * - Reset switch, channel
     - 7.0 / 1.9
     - 16.3 / 4.4
     - 971 / 238
   * - Reset switch, drain junction
     - 3.6 / 1.3
     - 9.2 / 4.2
     - 1064 / 495
   * - SH return switch, HOLD junction
     - 1.2 / 0.4
     - 2.7 / 1.1
     - 284 / 132
   * - HOLD-leg cascode, drain junction
     - -1.7 / -2.2
     - -2.8 / -3.4
     - -232 / -232
   * - SH return switch, channel (SH into HOLD)
     - -1.9 / -3.8
     - -1.9 / -4.6
     - -29 / -182
   * - Off steering switch, channel into SH
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.4 / 0.7
   * - Off steering switch, drain junction into SH
     - 1.4 / 1.9
     - 1.8 / 2.3
     - 80 / 81
   * - Comparator input
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - Net
     - 8.3 / -2.5
     - 23.5 / 1.8
     - 2058 / 450

The schematic writes each reset finger with its own drain area, while the drawn fingers share one
HOLD column, so the schematic's reset junction is about twice the macro's and its net reads higher.

Reset switch candidates
-----------------------

``make leakage`` also runs ``benches/reset_candidates.sp``: each candidate's drain forced at
0.575 V and 0.025 V with gate and source at VSS, and its on resistance with the gate at VDD.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Candidate
     - tt, 37 C
     - ff, 37 C
     - ff_hot
     - Ron at ss_cold
   * - Two fingers of 1/0.18 (built)
     - 25 fA
     - 45 fA
     - 2.03 pA
     - 476 ohm
   * - Two fingers of 2/0.18 (first design)
     - 177 fA
     - 361 fA
     - 9.16 pA
     - 224 ohm
   * - Two fingers of 1/0.2
     - 40 fA
     - 76 fA
     - 2.62 pA
     - 512 ohm
   * - Two 2/0.18 devices in series
     - 37 fA
     - 53 fA
     - 2.51 pA
     - 897 ohm
   * - Thick oxide, 10/0.5
     - 4.69 pA
     - 11.4 pA
     - 164 pA
     - 385 ohm

Leakage at 0.575 V. Every other 1.8 V candidate with an on resistance under 500 ohm leaks more
than the one built, and a series pair doubles the resistance for a small gain. The thick-oxide
device leaks far more in these models.

The 20 fA aim is therefore missed at ff and 37 C, where the built switch's channel leaks 35 fA
alone. Three routes were tried and recorded: the 1 um bin, the series pair and the thick-oxide
switch. What is left is a gate driven below VSS, or a reset switch whose source is held at the
hold node's own level between resets, each of which needs a block that the channel does not
have. At 35 fA, stage two spends its 0.1 step leakage share in 0.14 s and a whole half step in
0.7 s.
