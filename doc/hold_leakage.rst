Hold leakage
============

Stage two holds its level for a whole frame, so its hold node's leakage sets the longest frame
that counts exactly. A bioluminescence frame at a few hundred counts a second lasts seconds, so
the hold node is designed for a net leakage of tens of femtoamperes at body temperature, and for
a tenth of the first design's leakage at ff_hot.

Five devices touch each hold node. The reset switch (two NMOS fingers) leaks out of HOLD through
its channel and its drain junction. The HOLD-leg cascode's drain is a p+ junction in the n-well at
VDD and leaks in. The off steering switch and the junctions on the cascode's source node (SH) feed
SH, and the cascode passes that current on to HOLD. The comparator's input gate draws nothing that
the models show.

Design
------

The reset switch is two fingers of 1 um at 0.18 um. In the kit's models the 1 um bin leaks about a
quarter of the 2 um bin's current per um at 37 C and under half at 85 C, and 0.18 um is the length
with the least off current, because the threshold falls at longer channels. The two fingers give
476 ohm at ss_cold, and stage one's reset still settles from 0.58 V to within 0.06 mV of its
level with the reset on before it releases after the steered pulse (``reset_settle``, every
corner).

Net leakage on the macro
------------------------

``reset_leakage`` forces each hold node through its observation pin, 20 ms at 0.575 V (the
high-range top), then over 1 ms down to 0.025 V (one step) and 19 ms there, and averages the
last 5 ms of each level. The charge that the source takes from the node during the fall, 1.0 to
1.25 pC at the three corners, shows that it reached the hold capacitor.
Positive current leaves HOLD. The figures at 37 C and at ff_hot come from the clean-clone run of
``.ci/run`` on commit bf2b05f, and those at tt and 27 C from ``signoff sim signoff/counter.toml
reset_leakage --corner tt`` on the same commit, on the macro's extraction on 2026-12-21, with
stage one and stage two alike to 0.1 fA.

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

The first design, with 2 um reset fingers, leaked 7.48 pA at ff_hot at 0.575 V (``reset_leakage``
on that macro in the same session). At tt and 37 C it read +0.125 pA at 0.575 V and -0.159 pA at
0.025 V in the deck's first window, 300 to 400 us after each level was set.

Discharge after a step
----------------------

That first window mostly saw SH discharging into HOLD. SH holds the charge that lifted it to the
cascode's source level during a pulse, and gives it back through the cascode's subthreshold
channel for milliseconds, with a current that falls as 1/t. From 300 to 400 us after a fall to
one step within 1 us, stage two read -0.126 pA at tt, -0.194 pA at tt and 37 C and -0.297 pA at
ss and 37 C (``hold_early_stage2_step_pa`` of the deck on commit 78d2b67), against -7.9 fA from
35 to 40 ms at tt and 37 C. The deck now lowers the level over 1 ms, so that its charge check
integrates the fall closely, and much of the discharge then falls within the ramp.

``benches/hold_tail.sp`` steers four pulses into stage two and follows its level for 20 ms at tt
and 37 C. Stage two rises 0.24 mV by 10 us, 0.46 mV by 1 ms and 0.58 mV by 20 ms after the last
pulse, about 0.1 mV a decade of time (``make leakage``, row ``tail_37c``, missed against 0.1 mV).
The charge is part of each step, but it arrives later the dimmer the light, so the step grows
with the time to the next one. From 20 Mcps to 1 kcps, stage two's steps lie 4.3 decades further
apart, and a low-range frame gains about 0.2 step over its 11 stage-two steps. The model does not
carry it. An SH return switch removed it, but moved the model's step (``doc/design_failures.rst``,
note 41), and the item stays open in ``signoff/pending``.

By device
---------

``make leakage`` runs ``benches/hold_leakage_devices.sp``, in which each device's HOLD terminal
has a source of its own, on the wire-loaded schematic views at the same two levels and with the
same 20 ms windows. Figures are in fA, positive out of HOLD, at 0.575 V and at 0.025 V. The off
steering switch and its junction feed SH, so they reach HOLD through the cascode's channel and are
listed as currents into SH.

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
   * - HOLD-leg cascode, drain junction
     - -1.7 / -2.2
     - -2.8 / -3.4
     - -232 / -232
   * - HOLD-leg cascode, channel (SH into HOLD)
     - -3.1 / -7.9
     - -4.6 / -9.1
     - -312 / -312
   * - Off steering switch, channel into SH
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.4 / 0.4
   * - Off steering switch, drain junction into SH
     - 1.4 / 1.5
     - 1.8 / 1.9
     - 80 / 80
   * - Comparator input
     - 0.0 / 0.0
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - Net
     - 5.8 / -7.0
     - 18.0 / -3.9
     - 1491 / 188

The cascode's channel carries what reaches SH: the off steering switch's channel and drain
junction, and the cascode's own source junction. The schematic writes each reset finger with its
own drain area, while the drawn fingers share one HOLD column, so the schematic's reset junction
is larger than the macro's and its net reads higher.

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
alone on the schematic and the macro's hold node 29 fA net. Three routes were tried and recorded:
the 1 um bin, the series pair and the thick-oxide switch, with the 0.2 um length beside them.
What is left is a gate driven below VSS, or a reset switch whose source is held at the hold
node's own level between resets, each of which needs a block that the channel does not have. At
29 fA, stage two spends its 0.1 step leakage share in 0.17 s and a whole half step in 0.86 s.
