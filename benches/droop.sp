* Hold droop bench, high range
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
* Give RANGE a corner at the start of the hold, so that the start sample is exact.
VRANGE range_src 0 PWL(0 0 1u {vdd} 5.85u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* 22 pulses into the top stage one and one into the other, at 20 Mcps
VSPADT spad_top_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 22)
RSPADT spad_top_src spad_top 200
VSPADS spad_step_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 1)
RSPADS spad_step_src spad_step 200

* 23 pulses into the top stage two, through a copy of stage one's STEER gate
VPULSET pulse_top_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 23)
RPULSET pulse_top_src pulse_top 200
XGATET pulse_top steer_top vdd 0 steer_gate

* one pulse into the other stage two, through the same gate
VPULSES pulse_step_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 1)
RPULSES pulse_step_src pulse_step 200
XGATES pulse_step steer_step vdd 0 steer_gate

* thresholds
* Hold VREF1H and VREF2H at 0.7 V, above both tops, because the untrimmed
* ff step of about 28 mV trips stage one at its 20th pulse and resets it.
V1L r1l 0 PWL(0 0 1u 0.2625)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.7)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.2875)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.7)
R2H r2h vref2h 5k
C2H vref2h 0 1p

* top pair and one-step pair
* Leave stage one's STEER without a second stage two, because it stays low.
XS1T vdd 0 vbp vbpc vbn spad_top clear range vref1l vref1h comp_top steer1_top clri_top done_top hold1_top stage1
XS2T vdd 0 vbp vbpc vbn steer_top clri_top range vref2l vref2h comp_top we_top hold2_top stage2
CWET we_top 0 20f
XS1S vdd 0 vbp vbpc vbn spad_step clear range vref1l vref1h comp_step steer1_step clri_step done_step hold1_step stage1
XS2S vdd 0 vbp vbpc vbn steer_step clri_step range vref2l vref2h comp_step we_step hold2_step stage2
CWES we_step 0 20f

.save v(hold1_top) v(hold2_top) v(hold1_step) v(hold2_step)

* Lower gmin, because the default 1 pS across each junction adds 1 to 3 pA.
.options klu method=gear trtol=1 gmin=1e-15

.control
set num_threads=1
tran 0.1n 205.85u 0 2u

* levels before charging, then at both ends of the hold
meas tran v0_1 find v(hold1_top) at=4.49u
meas tran v0_2 find v(hold2_top) at=4.49u
meas tran v0_1s find v(hold1_step) at=4.49u
meas tran v0_2s find v(hold2_step) at=4.49u
meas tran top1_start find v(hold1_top) at=5.85u
meas tran top2_start find v(hold2_top) at=5.85u
meas tran bottom1_start find v(hold1_step) at=5.85u
meas tran bottom2_start find v(hold2_step) at=5.85u
meas tran top1_end find v(hold1_top) at=205.85u
meas tran top2_end find v(hold2_top) at=205.85u
meas tran bottom1_end find v(hold1_step) at=205.85u
meas tran bottom2_end find v(hold2_step) at=205.85u

* droop in steps, the larger magnitude of the two levels
let step1 = (top1_start - v0_1)/22
let step2 = (top2_start - v0_2)/23
let droop_stage1_top_mv = (top1_end - top1_start)*1e3
let droop_stage1_step_mv = (bottom1_end - bottom1_start)*1e3
let droop_stage2_top_mv = (top2_end - top2_start)*1e3
let droop_stage2_step_mv = (bottom2_end - bottom2_start)*1e3
let droop_stage1_steps = max(abs(droop_stage1_top_mv), abs(droop_stage1_step_mv))/(step1*1e3)
let droop_stage2_steps = max(abs(droop_stage2_top_mv), abs(droop_stage2_step_mv))/(step2*1e3)
* height of the one-step levels, so a stage that never charged cannot pass
let one_step_stage1_steps = (bottom1_start - v0_1s)/step1
let one_step_stage2_steps = (bottom2_start - v0_2s)/step2
let step_stage1_mv = step1*1e3
let step_stage2_mv = step2*1e3
print droop_stage1_steps droop_stage2_steps
print droop_stage1_top_mv droop_stage1_step_mv droop_stage2_top_mv droop_stage2_step_mv
print step_stage1_mv step_stage2_mv
print one_step_stage1_steps one_step_stage2_steps

* write the held levels for the datasheet's figure
set wr_singlescale
set wr_vecnames
wrdata droop_waves.txt v(hold1_top) v(hold2_top) v(hold1_step) v(hold2_step)
.endc
.end
