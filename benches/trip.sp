* Trip point bench, high range
.include cells/bias.spice
.include cells/current_switch.spice
.include cells/comparator.spice
.include cells/range_select.spice
.include cells/steer_driver.spice
.include cells/reset_driver.spice
.include cells/loaded/current_switch_loaded.spice
.include cells/loaded/comparator_loaded.spice
.include cells/loaded/range_select_loaded.spice
.include cells/loaded/steer_driver_loaded.spice
.include cells/loaded/reset_driver_loaded.spice
.include cells/stage1.spice
.include cells/stage2.spice
.include benches/steer_gate.spice

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* RANGE high, one CLEAR after the bias has settled
VRANGE range_src 0 PWL(0 0 1u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* 22 pulses into stage one at 20 Mcps
VSPAD spad_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 22)
RSPAD spad_src spad 200

* 23 pulses into stage two at the same time, through a copy of stage one's STEER gate
VPULSE pulse_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 23)
RPULSE pulse_src pulse 200
XGATE pulse steer2 vdd 0 steer_gate

* thresholds, the high ones ramped down at 10 mV/us one after the other
* Hold VREF1H and VREF2H at 0.7 V while charging, above every held level,
* because the untrimmed ff step of about 28 mV trips stage one at its 20th
* pulse. The comparator's delay of about 20 ns moves every sample's
* switching point alike by 0.2 mV (0.008 step), which leaves the sigma.
V1L r1l 0 PWL(0 0 1u 0.2625)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.7 6u 0.7 31u 0.45)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.2875)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.7 32u 0.7 57u 0.45)
R2H r2h vref2h 5k
C2H vref2h 0 1p

* stage one, the stage two under test, and a second stage two on stage one's STEER
XS1 vdd 0 vbp vbpc vbn spad clear range vref1l vref1h comp2 steer1 clri done1 hold1 stage1
XS2 vdd 0 vbp vbpc vbn steer2 clri range vref2l vref2h comp2 we hold2 stage2
XLOAD vdd 0 vbp vbpc vbn steer1 clri range vref2l vref2l load_comp load_we load_hold stage2
CWE we 0 20f

.save v(vdd) v(hold1) v(hold2) v(xs1.cmp) v(comp2) v(xs1.vref) v(xs2.vref) v(vref1h) v(vref2h)

.options klu method=gear trtol=1

.control
set num_threads=1
* Cap the time step at 20 ns. With 250 ns, stage one's RANGE latch flipped in the one step in
* which its comparator switched, a numerical flip like the WE latch's, and VREF jumped to VREFL.
tran 0.1n 57u 0 20n

* staircase of each stage
meas tran supply find v(vdd) at=4.4u
meas tran v0_1 find v(hold1) at=4.49u
meas tran held1 find v(hold1) at=5.8u
meas tran v0_2 find v(hold2) at=4.49u
meas tran held2 find v(hold2) at=5.8u

* read both inputs where each comparator switches
* Take HOLD at the switching instant as well, because the falling threshold
* pulls HOLD down by up to 1 mV through the input pair's capacitance.
let half = supply/2
meas tran ref1 find v(xs1.vref) when v(xs1.cmp)=$&half rise=1 td=6u
meas tran hold1_switch find v(hold1) when v(xs1.cmp)=$&half rise=1 td=6u
meas tran ref2 find v(xs2.vref) when v(comp2)=$&half rise=1 td=6u
meas tran hold2_switch find v(hold2) when v(comp2)=$&half rise=1 td=6u
meas tran ramp1 find v(vref1h) when v(xs1.cmp)=$&half rise=1 td=6u
meas tran ramp2 find v(vref2h) when v(comp2)=$&half rise=1 td=6u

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
print trip_stage1_steps trip_stage2_steps vref_error_stage1_mv vref_error_stage2_mv
print offset_stage1_mv offset_stage2_mv step_stage1_mv step_stage2_mv
.endc
.end
