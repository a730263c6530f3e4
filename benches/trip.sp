* Trip point bench, high range

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* RANGE high, one CLEAR after the bias has settled
VRANGE range_src 0 PWL(0 0 1u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* SPAD at 20 Mcps: 23 pulses fill stage two, then 22 fill stage one
* With VREF1H 50 mV below V0, stage one's comparator stays high, Done stays
* set, and every pulse is steered into stage two, whatever the comparator's
* offset. VREF1H is lowered only after CLRI has released.
VFILL fill_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 23)
VCOUNT spad_src fill_src PULSE(0 {vdd} 6.19975u 0.5n 0.5n 9.5n 50n 22)
RSPAD spad_src spad 200

* thresholds
* Both high thresholds are parked at 0.7 V, above every held level, VREF1H
* apart from its dip while stage two fills, and ramped down together at
* 10 mV/us. The comparator's delay of about 20 ns moves every sample's
* switching point alike by 0.2 mV (0.008 step), which leaves the sigma.
V1L r1l 0 PWL(0 0 1u 0.2625)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.7 4.3u 0.7 4.35u -0.05 5.8u -0.05 5.85u 0.7 7.5u 0.7 32.5u 0.45)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.2875)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.7 7.5u 0.7 32.5u 0.45)
R2H r2h vref2h 5k
C2H vref2h 0 1p

XC vdd 0 ibias spad clear range vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter
CWE we 0 20f

.save v(vdd) v(hold1) v(hold2) v(xc.xs1.cmp) v(xc.comp2) v(xc.xs1.vref) v(xc.xs2.vref) v(vref1h) v(vref2h)

* reltol 1e-4: at the default 1e-3, stage one's RANGE latch flipped in a quiet 3 ns step in 2 of
* 30 samples on the extracted stage one, and VREF jumped to VREFL. abstol 1e-10: at the default
* 1 pA, the macro's extraction took about 55 Newton iterations a time point from power-up on.
.options klu method=gear trtol=1 reltol=1e-4 abstol=1e-10

.control
set num_threads=1
* Cap the time step at 20 ns. With 250 ns, stage one's RANGE latch flipped in the one step in
* which its comparator switched, a numerical flip like the WE latch's, and VREF jumped to VREFL.
tran 0.1n 32.5u 0 20n

* staircase of each stage
meas tran supply find v(vdd) at=4.4u
meas tran v0_2 find v(hold2) at=4.49u
meas tran held2 find v(hold2) at=5.75u
meas tran v0_1 find v(hold1) at=6.19u
meas tran held1 find v(hold1) at=7.4u

* read both inputs where each comparator switches
* Take HOLD at the switching instant as well, because the falling threshold
* pulls HOLD down by up to 1 mV through the input pair's capacitance.
let half = supply/2
meas tran ref1 find v(xc.xs1.vref) when v(xc.xs1.cmp)=$&half rise=1 td=7.5u
meas tran hold1_switch find v(hold1) when v(xc.xs1.cmp)=$&half rise=1 td=7.5u
meas tran ref2 find v(xc.xs2.vref) when v(xc.comp2)=$&half rise=1 td=7.5u
meas tran hold2_switch find v(hold2) when v(xc.comp2)=$&half rise=1 td=7.5u
meas tran ramp1 find v(vref1h) when v(xc.xs1.cmp)=$&half rise=1 td=7.5u
meas tran ramp2 find v(vref2h) when v(xc.comp2)=$&half rise=1 td=7.5u

* trip points at the nominal thresholds
let step1 = (held1 - v0_1)/22
let step2 = (held2 - v0_2)/23
let offset1 = hold1_switch - ref1
let offset2 = hold2_switch - ref2
let trip_stage1_steps = (0.5625 + offset1 - v0_1)/step1
let trip_stage2_steps = (0.5875 + offset2 - v0_2)/step2
let offset_stage1_mv = offset1*1e3
let offset_stage2_mv = offset2*1e3
let step_stage1_mv = step1*1e3
let step_stage2_mv = step2*1e3
* each comparator must have seen its high threshold, as the RANGE latch holds it
let vref_error_stage1_mv = abs(ref1 - ramp1)*1e3
let vref_error_stage2_mv = abs(ref2 - ramp2)*1e3
* stage two's fill in stage one's own steps, so a fill that missed pulses cannot pass unseen
let fill_steps_stage2 = (held2 - v0_2)/step1
print trip_stage1_steps trip_stage2_steps vref_error_stage1_mv vref_error_stage2_mv fill_steps_stage2
print offset_stage1_mv offset_stage2_mv step_stage1_mv step_stage2_mv
.endc
.end
