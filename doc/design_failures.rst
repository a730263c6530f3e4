Design failures
===============

Each note gives what failed, why, and what was changed. Figures come from schematic runs of the
block decks under ``benches/`` or of ``signoff sim`` and ``signoff run``.

1. The first comparator had a PMOS pair with an NMOS mirror load. With the threshold parked at
   VDD for the trim, the threshold-side device carried no current, the tail node rose to VDD and
   the HOLD-side device sat in deep triode with its whole gate capacitance (130 fF) on the hold
   node. While counting, the same node saw 110 fF far below the threshold and 57 fF next to it.
   The steps grew by 2.6 % towards the trip, so the trim no longer described the count. The first
   stage now has diode loads and feeds a current-mirror gain stage, so its input load does not
   depend on the threshold.

2. The mirror-loaded comparator with NMOS loads of W/L 2/2 stopped switching at the low-range
   threshold. At tt with 0.26 V at the input, the loads' 0.85 V of VGS left the pair 80 mV of VSD
   and no gain. The loads are now nfet_01v8_lvt.

3. The tail, a copy of the mirror device, was in triode with 0.6 V at the input at ss_cold, and
   the decision at 1.25 mV took 70 ns. The tail is now a shorter device of 2.5 times the mirror
   aspect.

4. The current-mirror comparator at first had 4 to 18 mV of systematic offset, worst at ff_hot,
   because its output stage switched far from the level of the PMOS mirror's diode. The output
   stage's PMOS now runs at about the diode's current density, so node Y switches near node B.

5. The comparator then showed 7.6 mV of offset sigma over 16 mismatch samples at tt, against the
   5 mV budget, and ``trip`` measured 0.35 and 0.37 step of trip sigma over 30 samples. The lvt
   loads and the gain stage's mirrors of 4 um2 gave as much offset as the pair. The pair is now
   32/1 and the loads and NMOS mirrors 8/2, with the tail cut from 15 to 12 uA to pay for the
   larger gates.

6. With the pair's well tied to its source, the pair fell into triode whenever HOLD was low, and
   its gate capacitance then loaded the hold node: 190 fF at ff_hot against 160 fF at ff and
   27 C, where the trim is made. The low-range steps at ff_hot came out 4 % smaller than the
   trimmed step, stage two held 287 mV after 12 steps against its 287.5 mV threshold, and the
   channel would have counted 156. The pair's well now sits at VDD. Body effect raises the pair's
   VSG most at low HOLD and keeps it saturated, and the input load is 45 to 64 fF from 0 to
   0.25 V at every corner. A folded-cascode first stage gave the same flat load but took 84 ns
   to decide at 1.25 mV, so it was not kept.

7. The thick-oxide reset switch (nfet_g5v0d10v5, W/L 6/0.5) leaked 127 pA at ff_hot with HOLD at
   0.575 V, and the thin nfet_01v8 of W/L 4/0.15 leaked 73 pA, against an 80 pA budget for the
   whole node. The switch is nfet_01v8 of W/L 4/0.18, which leaks 23 pA there and still settles
   the hold node in 3 ns at ss_cold (210 ohm).

8. The trim first landed at 4.886 uA at tt, 2.3 % below 5.0 uA, with a 31 um MIM. The MIM is now
   31.2 um square.

9. The HOLD-leg cascode of W/L 4/1 carried 25 fF of gate and junction on its source. After each
   pulse that charge drained into HOLD over hundreds of nanoseconds, so a step measured 40 ns
   after its pulse was up to 1 mV short of one measured 190 ns after. At ff_hot the low range
   counted 159 at 20 Mcps and 144 at 5 Mcps. The cascodes are now W/L 1/0.35, which still leave
   over 400 mV of headroom at ss_cold, and the count no longer depends on the rate.

10. A comparator driven far past its threshold needed 10.7 ns to recover, against a 6 ns budget,
    and stage two could be driven there when pulses kept arriving after WE. WE now blocks stage
    two's steering gate, so neither stage holds more than about one step above its threshold.
    Recovery from one step above is 5 ns.

11. A bench that started its pulses 0.5 us after the IBIAS ramp saw steps drift by 1.5 %, because
    VBP settles with a time constant of about 240 ns. Every bench now waits 3 us before the first
    CLEAR. An ideal IBIAS sink that is on during the supply ramp pulls the pin to megavolts, and
    ngspice then finds a false operating point, so every bench ramps the sink in after the supply.

12. With trapezoidal integration, and with Gear integration at ``trtol`` of 2, the WE latch of
    stage two flipped in one time step while its comparator was still low. The charge on a logic
    node is below ngspice's default ``chgtol``, so the step control never looked at the latch.
    The count benches use Gear integration with ``trtol=1`` and check on every frame that stage
    two's comparator rose before WE. A frame that fails the check fails the run.

13. The count bench first moved its SPAD and CLEAR waveforms with ``alter`` while the transient
    was paused. ngspice schedules a PWL source's next breakpoint from the old waveform, so the
    first pulses after the change could fall between time steps, and one pulse of a high-range
    frame was lost. Every transient now has sources fixed at load time, and frame A is cut at its
    count by the source itself.

14. The count script first searched for frame B's WE from half a period before its first pulse.
    Frame A's WE rose 13 ns before that pulse, so frame B read as a failure. Each frame's search
    now starts at the fall of its own CLEAR.
