* Hold node leakage bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* SPAD low, RANGE high, one CLEAR at the start
VSPAD spad_src 0 0
RSPAD spad_src spad 200
VRANGE range_src 0 PWL(0 0 1u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 1.5u 0 1.501u {vdd} 2.5u {vdd} 2.501u 0)
RCLEAR clear_src clear 1k

* thresholds
V1L r1l 0 PWL(0 0 1u 0.2625)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.5625)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.2875)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.5875)
R2H r2h vref2h 5k
C2H vref2h 0 1p

* the channel, its hold nodes forced through its observation pins
XC vdd 0 ibias spad clear range vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter
CWE we 0 20f

* hold nodes forced once the internal clear has released, top then one step
* Each level is held 20 ms, because the HOLD-leg cascode's source node discharges into HOLD
* with a current that falls as 1/t after any change. At 300 us that tail is still 0.2 pA
* at 37 C; from 15 ms on it is under 5 fA, so the averages read the steady leakage.
VH1 hold1 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 21m 0.025)
VH2 hold2 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 21m 0.025)

.save i(vh1) i(vh2)

* Use Gear integration, because the trapezoidal rule rings on the current
* of a source that drives a capacitor and hides femtoamperes. Lower gmin,
* because the default 1 pS across each junction is 1 to 3 pA here.
.options method=gear gmin=1e-15

.control
set num_threads=1
tran 100n 40m 0 20u

* average each source current over the last 5 ms of each level
meas tran top1 avg i(vh1) from=15m to=20m
meas tran step1 avg i(vh1) from=35m to=40m
meas tran top2 avg i(vh2) from=15m to=20m
meas tran step2 avg i(vh2) from=35m to=40m

* print currents delivered into each node, positive when the node droops
let hold_leak_stage1_top_pa = -top1*1e12
let hold_leak_stage1_step_pa = -step1*1e12
let hold_leak_stage2_top_pa = -top2*1e12
let hold_leak_stage2_step_pa = -step2*1e12
print hold_leak_stage1_top_pa hold_leak_stage1_step_pa hold_leak_stage2_top_pa hold_leak_stage2_step_pa

* print the charge that each source took from its node as the level fell to one step, about
* 2 pF x 0.55 V, so a pin that did not reach its hold node cannot pass the leakage rows
* The fall takes 1 ms, so that the 20 us time steps integrate its 1 nA closely.
meas tran fall1 integ i(vh1) from=19.99m to=21.01m
meas tran fall2 integ i(vh2) from=19.99m to=21.01m
let forced_charge_stage1_pc = fall1*1e12
let forced_charge_stage2_pc = fall2*1e12
print forced_charge_stage1_pc forced_charge_stage2_pc

* print stage two's current 300 to 400 us after the fall to one step, which still holds the source
* node's discharge, for the datasheet
meas tran early2 avg i(vh2) from=21.3m to=21.4m
let hold_early_stage2_step_pa = -early2*1e12
print hold_early_stage2_step_pa
.endc
.end
