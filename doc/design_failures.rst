Design failures
===============

Each note gives what failed, why, and what was changed. Figures come from the schematic runs
named in each note, made with ``signoff sim`` or with the block decks under ``benches/``.

1. The first comparator had a PMOS pair with an NMOS mirror load. With the threshold parked at
   VDD for the trim, the threshold-side device carried no current, the tail node rose to VDD and
   the HOLD-side device sat in deep triode with its whole gate capacitance (130 fF) on the hold
   node. While counting, the same node saw 110 fF far below the threshold and 57 fF next to it.
   The steps grew by 2.6 % towards the trip, so the trim no longer described the count. The first
   stage now has diode loads and feeds a current-mirror gain stage. Its input load then depends on
   HOLD alone and is the same in the trim and in the count (88 fF at 0 V, 19 fF at 0.4 V).

2. The mirror-loaded comparator with NMOS loads of W/L 2/2 stopped switching at the low-range
   threshold. At tt with 0.26 V at the input, the loads' 0.85 V of VGS left the pair 80 mV of VSD
   and no gain. The loads are now nfet_01v8_lvt.

3. The tail, a copy of the mirror device, was in triode with 0.6 V at the input at ss_cold, and
   the decision at 1.25 mV took 70 ns. The tail is now a shorter device of 2.5 times the mirror
   aspect, with 140 mV of VSD above saturation at ss_cold.

4. The current-mirror comparator at first had 4 to 18 mV of systematic offset, worst at ff_hot,
   because its output stage switched far from the level of the PMOS mirror's diode. The output
   stage's PMOS now runs at about the diode's current density, so node Y switches near node B.
   The offset is under 2 mV at tt and ss_cold and 2.6 mV at ff_hot with 0.26 V at the input.

5. The comparator then showed 7.6 mV of offset sigma over 16 mismatch samples at tt, against the
   5 mV budget, and ``trip`` measured 0.35 and 0.37 step of trip sigma over 30 samples. The lvt
   loads and the gain stage's mirrors of 4 um2 gave as much offset as the pair. The pair is now
   32/1, the loads and mirrors 8/2, and the tail current dropped from 15 to 12 uA to pay for the
   larger gates. Offset sigma over the same 16 samples is 4.5 mV.

6. The thick-oxide reset switch (nfet_g5v0d10v5, W/L 6/0.5) leaked 127 pA at ff_hot with HOLD at
   0.575 V, and the thin nfet_01v8 of W/L 4/0.15 leaked 73 pA, against an 80 pA budget for the
   whole node. The switch is nfet_01v8 of W/L 4/0.18, which leaks 23 pA there and still settles
   the hold node in 3 ns at ss_cold (210 ohm).

7. The trim first landed at 4.886 uA at tt, 2.3 % below 5.0 uA, with a 31 um MIM. The MIM is now
   31.2 um square and the trim lands at 4.95 uA.

8. A bench that started its pulses 0.5 us after the IBIAS ramp saw steps drift by 1.5 %, because
   VBP settles with a time constant of about 240 ns (its decoupling over the reference's gm).
   Every bench now waits 3 us before the first CLEAR.

9. An ideal IBIAS sink that is on during the supply ramp pulls the pin to megavolts, and ngspice
   then finds a false operating point. Every bench ramps the sink in after the supply.

10. With trapezoidal integration the WE latch of stage two flipped in one 0.4 ns time step,
    1.3 ns before its comparator rose. Default tolerances also let pulse widths err by 0.3 ns.
    The benches use Gear integration with ``trtol`` of 1 or 2, which keep every step within
    0.05 mV of a run with a 0.1 ns time step.

11. The count script first searched for frame B's WE from half a period before its first pulse.
    Frame A's WE rose 13 ns before that pulse, so frame B read as a failure. Each frame's search
    now starts at the fall of its own CLEAR.
