* Hold droop bench, high range

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sinks, enabled after the supply ramp, one a channel
IBIAST ibias_top 0 PWL(0 0 1u 0 1.5u 5u)
RBIAST ibias_top 0 10meg
CBIAST ibias_top 0 0.5p
IBIASS ibias_step 0 PWL(0 0 1u 0 1.5u 5u)
RBIASS ibias_step 0 10meg
CBIASS ibias_step 0 0.5p

* RANGE high, one CLEAR after the bias has settled
* Give RANGE a corner at the start of the hold, so that the start sample is exact.
VRANGE range_src 0 PWL(0 0 1u {vdd} 7.5u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* SPAD of the top channel at 20 Mcps: 23 pulses fill stage two, then 22 fill stage one
* With VREF1H 50 mV below V0, stage one's comparator stays high, Done stays
* set, and every pulse is steered into stage two. VREF1H is lowered only
* after CLRI has released.
VFILLT fill_top 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 23)
VCOUNTT spad_top_src fill_top PULSE(0 {vdd} 6.19975u 0.5n 0.5n 9.5n 50n 22)
RSPADT spad_top_src spad_top 200

* SPAD of the one-step channel: one pulse for stage two, then one for stage one
VFILLS fill_step 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 1)
VCOUNTS spad_step_src fill_step PULSE(0 {vdd} 6.19975u 0.5n 0.5n 9.5n 50n 1)
RSPADS spad_step_src spad_step 200

* thresholds, shared by both channels
* Both high thresholds stay at 0.7 V, above both tops, VREF1H apart from its
* dip while stage two fills, because the untrimmed ff step of about 28 mV
* trips stage one at its 20th pulse and resets it.
V1L r1l 0 PWL(0 0 1u 0.2625)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.7 4.3u 0.7 4.35u -0.05 5.8u -0.05 5.85u 0.7)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.2875)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.7)
R2H r2h vref2h 5k
C2H vref2h 0 1p

* top channel and one-step channel
XT vdd 0 ibias_top spad_top clear range vref1l vref1h vref2l vref2h we_top done_top hold1_top hold2_top counter
CWET we_top 0 20f
XS vdd 0 ibias_step spad_step clear range vref1l vref1h vref2l vref2h we_step done_step hold1_step hold2_step counter
CWES we_step 0 20f

.save v(hold1_top) v(hold2_top) v(hold1_step) v(hold2_step)

* Lower gmin, because the default 1 pS across each junction adds 1 to 3 pA.
.options klu method=gear trtol=1 gmin=1e-15

.control
set num_threads=1
tran 0.1n 207.5u 0 2u

* levels before charging, then at both ends of the hold
meas tran v0_2 find v(hold2_top) at=4.49u
meas tran v0_2s find v(hold2_step) at=4.49u
meas tran v0_1 find v(hold1_top) at=6.19u
meas tran v0_1s find v(hold1_step) at=6.19u
meas tran top1_start find v(hold1_top) at=7.5u
meas tran top2_start find v(hold2_top) at=7.5u
meas tran bottom1_start find v(hold1_step) at=7.5u
meas tran bottom2_start find v(hold2_step) at=7.5u
meas tran top1_end find v(hold1_top) at=207.5u
meas tran top2_end find v(hold2_top) at=207.5u
meas tran bottom1_end find v(hold1_step) at=207.5u
meas tran bottom2_end find v(hold2_step) at=207.5u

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
