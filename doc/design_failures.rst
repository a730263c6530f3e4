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
   trimmed step. Stage one held 260.5 mV after 11 pulses against its 262.5 mV threshold and
   counted 159 at 20 Mcps, and stage two held 287 mV after 12 steps against 287.5 mV. The pair's
   well now sits at VDD. Body effect raises the pair's VSG most at low HOLD and keeps it
   saturated, and the input load is 45 to 64 fF from 0 to 0.25 V at every corner. A
   folded-cascode first stage gave the same flat load but took 84 ns to decide at 1.25 mV, so it
   was not kept.

7. The thick-oxide reset switch (nfet_g5v0d10v5, W/L 6/0.5) leaked 127 pA at ff_hot with HOLD at
   0.575 V, and the thin nfet_01v8 of W/L 4/0.15 leaked 73 pA, against an 80 pA budget for the
   whole node. The switch is nfet_01v8 of W/L 4/0.18, which leaks 23 pA there and still settles
   the hold node in 3 ns at ss_cold (210 ohm).

8. The trim first landed at 4.886 uA at tt, 2.3 % below 5.0 uA, with a 31 um MIM. The MIM is now
   31.2 um square.

9. ``trip`` measured 0.31 step of trip sigma on stage one, with 0.88 % of step sigma against the
   0.8 % budget. Stage one's and stage two's steps did not correlate, so the spread came from
   each current switch. Its cascodes of W/L 1/0.35 have 18 mV of Vt sigma, and the offset between
   the HOLD-leg and the dump-leg cascode moves node D between the two states, which adds or takes
   charge at every pulse. A bench of one switch over 24 mismatch samples gave 0.84 % with these
   cascodes and 0.57 % with cascodes of 4/0.5, which are now used; the main mirror devices also
   grew from 16/8 to 24/12. Trip sigma is now 0.26 and 0.21 step.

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
    frame was lost. With fixed sources the bench still paused and resumed each transient, and
    after a resume ngspice stopped setting the SPAD source's breakpoints: in one session a frame
    received 31 of its 663 pulses and never reached WE. Every transient now runs from start to
    end with sources fixed at load time, pausing only at the WE that ends it, and each frame
    checks that every pulse up to WE reached the SPAD pin.

14. The count script first searched for frame B's WE from half a period before its first pulse.
    Frame A's WE rose 13 ns before that pulse, so frame B read as a failure. Each frame's search
    now starts at the fall of its own CLEAR.

15. The first layout device functions drew taps whose end contacts sat 0.06 um from the strip's
    end at some lengths, against the 0.12 um of tap that licon.7 needs beyond a contact, and
    contact columns on 1.26 um diffusion left 0.025 um of metal 1 beyond the end mcon, against
    0.03 um (met1.4). DRC of the hold-node and logic parts found both. Tap contacts now start
    0.12 um inside the strip, and mcons 0.03 um inside the end of their li strip.

16. The estimated wire loads on the comparator's inner nets (2 to 3 fF) were low. Stage one's
    extraction gives 14.1 fF on the tail node, 11.9 and 9.5 fF on the first-stage outputs and
    5.7 to 6.6 fF on the mirror nodes, and 11.0 fF on HOLD beyond its devices, against the
    20 fF that stage two carried. Stage two and the block benches would then have judged a
    lighter comparator and a heavier hold node than the drawn stage one. The loaded views now
    take every inner load from the extraction, stage two copies HOLD, VREF, CHARGE, CHARGEB
    and RSG, and ``make loads`` fails when stage two's HOLD differs from the extraction by more
    than 8 fF. The trim at tt moved from 4.98 uA on the schematic to 4.963 uA on the extracted
    stage one (``signoff sim signoff/counter.toml count_low --corner tt``).

17. The first ``stage1_cycle`` read 11 pulses to stage one's second Done on a circuit that
    counted 23. The search for the second rise of Done started at the first rise and found it
    again. The script now lists every distinct rising crossing, with tests of one rise, two
    rises, a rise before the frame and a missing rise.

18. On the extracted stage one, ``trip`` measured 1.07 step of trip sigma on stage one over 30
    samples, against 0.26 on the schematic. Two samples carried it, with 145 and 34 mV of
    apparent offset. In sample 17, stage one's RANGE latch flipped to the low range in the one
    time step of 1.2 ns in which the comparator switched, after a quiet ramp taken in steps of
    up to 250 ns, so VREF jumped to 262.5 mV. The same sample with steps of at most 20 ns, or
    with ``chgtol`` of 1e-16, kept the latch and switched at 2.6 mV of offset, so the flip was
    numerical. The deck now caps its step at 20 ns and ramps the thresholds at 10 mV/us instead
    of 2.5 mV/us, which shifts every sample's trip alike by 0.01 step and costs 58 CPU-seconds
    a sample. It also prints the difference between the threshold that each comparator saw and
    the VREF pin, and rows hold it under 5 mV in every sample, so a flipped latch fails the run.

19. In the first clean-clone run on the extracted stage one, ``count_low`` at ff_hot stopped on
    its own check: in frame A, and after the largest time step went back from 50 to 20 ns in
    frame B, stage two's WE rose 1 ns before its comparator, which still read 0 V. Stage two is
    a schematic there, so no coupling can set its WE latch. The latch flipped numerically, as in
    failure 12, because its nodes carried the 1 fF estimates, and their charge of about 2 fC
    lies below ngspice's ``chgtol`` of 10 fC, so the step control never watched them. The same
    nets of stage one's extraction, the Done latch, its buffer and CLRIB, carry 4.4 to 6.3 fF
    and 30 fF. Stage two now carries those twin loads, and ``count_low`` at ff_hot then counted
    exactly at 1.62 and 1.98 V with every frame's check met (``signoff sim signoff/counter.toml
    count_low --corner ff_hot``). A ``chgtol`` of 1e-16 also lets the step control see the
    latch, but it costs 40 % or more of the time points, so it was not kept.

20. The first run of the model's testbench read WE and DONE1 as unknown at power-up, although
    CLEAR was high. CLEAR's variable started high at time zero, so the edge-triggered set of
    CLRI never ran, and nothing set the latches. The model's latches, CLRI among them, are now
    level-sensitive (``always_latch``) with delays on continuous assignments, which are
    evaluated at time zero. The testbench's reset test fails on any unknown output (``make
    model``).

21. The comparator's decision bench first drove 24 comparators from one bias block. It read
    64.6 ns of decision at 0.5 mV of overdrive, against 58.8 ns with a bias block for each
    comparator, because every copy's kickback landed on the shared VBP and VBN. A fit of the
    form t = a + b / sqrt(overdrive) to the measured points also missed by up to 1.7 ns at
    1.25 mV. Each comparator in the bench now has its own bias block, and the model holds the
    decision times at 0.5, 1.25, 5 and 20 mV with power-law segments between them. The model
    bench prints the segments' error at 2.5 and 12.5 mV.

22. The first records of the model missed five of the 13 transistor frames whose deciding gaps
    lay more than 1 ns from the measured decision window, all by counting fewer. The model's
    window from the tripping pulse's fall to Done was 8.2 ns at tt and 7.2 ns at ss_cold,
    against 12.5 and 11.3 ns on transistors. The model took its decision time from the
    comparator alone, with its ramp starting at the SPAD pin's edge. In the stage the ramp starts
    about 0.6 ns later, behind the SPAD buffer and the steering gates, and the comparator rises
    later still under its heavier load. The gates bench now measures each comparator's rise on
    the stage's first step, and the model bench takes the difference from the comparator alone
    at the same threshold and overdrive as the comparator's lag in the stage (3.3 ns in stage
    one and 1.3 ns in stage two at tt). The switch bench and stage two's trip route also drive
    the switch through a copy of stage one's SPAD buffer, which narrows the pulse by 0.3 % and
    brought the model's stage-one step to within 0.3 % of the transistors'. All 14 frames outside
    the margin then counted the same in the model (``make records``).

23. The model's droop moved a held level along a straight line at each event. When stage two
    waited longer than about twice its leakage time constant between steps (150 ms at ff_hot),
    each update overshot the level at which the leakage is zero, and the hold record gave counts
    below nominal, 327 of 576 at 4.2 ms for example. The droop now decays exponentially towards
    that level.

24. The first trip deck on the extracted stage one filled stage two by setting VREF1H half a
    step above V0, so that stage one tripped on every pulse and steered the next. In 2 of 30
    samples at tt the fill stopped short. In sample 17 stage one's RANGE latch flipped to the
    low range in a quiet 3.4 ns time step, with nothing switching, and in sample 30 stage one's
    comparator offset was larger than the 10 mV of overdrive, so it needed two pulses a trip.
    The same sample 17 kept its latch with ``reltol`` of 1e-4, with steps of at most 2 ns, or
    without the settings of the sign-off's ``.spiceinit``, so the flip was numerical. The deck now
    holds VREF1H 50 mV below V0 while stage two fills, so stage one's comparator stays high,
    Done stays set and every pulse is steered, whatever the offset, and it runs at ``reltol`` of
    1e-4. VREF1H is lowered only after CLRI has released, because CLRI waits for both
    comparators to read low. The droop and RANGE-change decks and the model bench's stage-two
    trip route fill stage two the same way.

25. The RANGE-change deck on the extracted stage one read 76 mV of stage two after 15 steps.
    Stage one's internal clear latch rose for 2 ns as its comparator fell after the 12th
    steered pulse, and reset stage two. With ``trtol`` of 1 in place of 2, as in the count
    benches, the latch held and stage two kept 380 mV, so the flip was numerical. The deck now
    runs at ``trtol`` of 1.

26. The bias block's first layout shorted VDD to VBP in LVS. The strap from XCBP's middle column
    up to the VDD rail ran through the gate contact pad, which sits over that column on a
    two-finger device with its gate above. Only the outer columns are now strapped up, and the
    middle column is tied down to a VDD tap between the rows.

27. XMPN drawn as three fingers of 5.335 um put its contacts 0.165 um apart (licon.2, mcon.2),
    because ``contacts_along`` rounds each centre to the 5 nm grid and the rounding alternates
    when the spare length is an odd number of grid steps. The fingers are now 5.33 um, which
    puts the contacts on the grid, and 15.99 um in all lies within LVS's 1 % of 16 um.

28. In the bias block XMPC's gate came within 0.085 um of XMPN's gate and its contact pad within
    0.18 um of XCBP's gates (poly.2), and the implants of rows 0.1 to 0.3 um apart broke
    psdm.1. The decoupling row was raised 0.15 um, and psdm and lvtn are filled across the gaps.

29. The reference device's well was tapped only at its top rail, more than 15 um from the lower
    half of XCBC and the replica, which failed latch-up reach (LU.3). The well now runs down to
    the bottom edge and has a second n-tap strip there.

30. XMPN's gate contacts lay 0.2 um from the bottom p-tap, against 0.235 um (licon.9 with
    psdm.5a). The p-tap is now kept only under the NMOS column, where latch-up needs it, and its
    end was moved clear of XMPN's psdm (psdm.1), which also let the PMOS row move down.

31. The macro's first DRC found met3 closer than 0.3 um in both gaps beside the bias block,
    where the VBN jog passed the via pads of VBP 0.6 um away. The three bias lines now run
    0.85 um apart in each gap.

32. On the macro's extraction, ngspice at times took about 55 Newton iterations a time point
    from power-up on, against 4 in the same frame at other times. A trip sample then ran for more
    than 10 minutes, and in one whole run every ``count_low`` frame pair of the five stopped at
    signoff's hour. Which runs stalled changed with details of the netlist that do not touch
    the circuit, such as a 0 V source in the VREF sources' ground return, so no circuit cause
    was found. With ``abstol`` of 1e-10 in place of 1 pA, the stalled runs took their normal
    time, and ``count_low`` at tt gave the same counts and moved its steps and margins by under
    0.001 step (run by hand through ``benches/count.py`` on the tt netlist of that whole run).
    The count benches, the trip deck and the RANGE-change deck now run at that setting.

33. The first ``stage2_cycle`` bench could not read its circuit. A command bench's sign-off
    netlist holds only the cells named in its ``cell`` key, here stage two's extraction, so
    stage one's schematic in the fixture found no ``range_select`` or the other children.
    Naming the children in ``cell`` brought them in, but signoff then judged the row on the
    schematic and the run failed. The bench, and ``stage1_cycle`` likewise, now include the
    children's own cell files with their fixture.

34. Stage two's WEN could not reach the steering NAND's enable gate, which ``layout/hold.py``
    ties to VDD for stage one, and the tie pad's metal 1 also touches the next column's VDD
    strap. ``layout/stage2.py`` removes the tie's contact and strap and contacts the gate at the
    free feed level between the rows, where WEN arrives on metal 1 from the right margin. It
    fails when ``hold.py`` changes under it. DN moved by 0.003 fF.

35. Running stage two's VSS spine to the bottom edge of its box crossed the VDD bus along the
    foot, both on metal 3. VDD now passes under the spine on a metal 2 hop with two via2 at each
    end.

36. The hold leakage decks read the net current 300 to 400 us after forcing each level. At tt
    and 37 C that window saw 0.16 pA flowing into stage two at one step, which the model took as
    leakage and from which it predicted dim frames ending 12 to 48 counts early. It was mostly
    the cascode's source node (SH) discharging into HOLD through the cascode's subthreshold
    channel, a current that falls as 1/t. With the 1 um reset fingers, the same node reads
    0.19 pA from 300 to 400 us and 0.008 pA from 35 to 40 ms. The leakage decks now hold each
    level 20 ms and average its last 5 ms, and the discharge is recorded on its own
    (``hold_tail``).

37. The first comparison of reset switch sizes ran ngspice by hand without signoff's
    ``.spiceinit``, which sets ``ngbehavior=hsa``. The kit's models then gave a 1 um finger 2.5
    times the leakage at 37 C and 1.5 times at 85 C that the sign-off runs give, and ranked the
    candidates differently. The candidates are now a deck of the leakage configuration
    (``benches/reset_candidates.sp``, ``make leakage``), run by ``signoff sim``.

38. The first planted fault for the reset switch put the 2 um fingers back. Drawn, the wider
    diffusion overlapped a switch that stood above it at the time, so the patched layout failed
    DRC and LVS and its hold node leaked 11 uA through the short. The row failed for that reason
    and not for the leakage. The fault now draws both fingers at the minimum length of 0.15 um,
    which leaves the layout clean and leaks 20.9 pA at ff_hot.

39. In the threshold-step bench at ff_hot, stage one's internal-clear latch flipped within one
    2 ns time step after a quiet stretch, although its inputs held it firmly, and WE rose 6 ns
    after a CLEAR. The same run at ``reltol=1e-4`` released CLRI once stage two's comparator had
    fallen, as designed. That bench runs at ``reltol=1e-4``, as the trip deck does.

40. The model timed a comparator decision from the overdrive at the threshold crossing. A VREF2
    stepped through its 5 kohm and 1 pF crosses the held level with almost no overdrive, so the
    model gave no WE within 60 ns where the transistors took 32 ns. A decision in flight is now
    retimed from the same crossing by the overdrive reached.


41. An NMOS return switch from SH to HOLD, gated by CHARGE_B, removed the discharge of note 36:
    stage two then moved by -0.04 mV over 20 ms after a step at tt and 37 C, against +0.58 mV
    without it. It passed DRC and LVS, and every leakage row but ff at 37 C. In the model's
    switch deck, a single pulse after a long idle, it added 0.8 fC a pulse at ff_hot (45.68
    against 44.89 fC at 300 mV), while the macro's steps at tt and 1.62 V grew by 0.1 % only
    (25.39 against 25.36 mV). The model's step then lay 1.9 % above the macro's at ff_hot, and
    its trip errors rose to 0.13 to 0.18 step at tt and ff_hot, against 0.0001 to 0.017. By
    their thresholds, the return switch turns on as CHARGE_B passes HOLD plus 0.5 V, while the
    steering switch turns off only as it passes about 1.1 V, so node D can share charge with HOLD
    during each falling edge. The switch was removed. A return switch driven break-before-make
    (off before the steering switch turns on, on after it is off) is the fix that stays open.

42. The model drooped each hold node by a leakage that was linear in the held level, fitted
    through the net currents at 25 and 575 mV. At ff_hot the reset switch's channel current
    rises steeply over the first 100 mV and then slowly, so the line gave 0.24 pA at 150 mV
    where the macro leaks 0.49 pA. The model's hold record then kept the low range exact up to
    767 us a pulse at ff_hot, while the transistor frame at 600 us counted 156. The model's
    leakage is now piecewise linear through four forced levels (25, 150, 300 and 575 mV), and the
    droop runs piece by piece, matching a fourth-order integration to 1 nV over 1 s.
