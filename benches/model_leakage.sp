* Hold node leakage of both stages, model block bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* trimmed bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u {ibias})
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* SPAD low, RANGE high, CLEAR from power-up to 2.5 us
VSPAD spad_src 0 0
RSPAD spad_src spad 200
VRANGE range_src 0 PWL(0 0 1u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 1u {vdd} 2.5u {vdd} 2.501u 0)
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

XC vdd 0 ibias spad clear range vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter
CWE we 0 20f

* hold nodes forced once the internal clear has released, at four levels from the high-range top
* down to one step, because the reset switch's leakage bends sharply below 0.15 V
* Each level is held 20 ms, so that the HOLD-leg cascode's source node has finished its
* discharge into HOLD, whose current falls as 1/t and reads 0.2 pA at 300 us and 37 C.
VH1 hold1 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 20.001m 0.3 40m 0.3 40.001m 0.15 60m 0.15 60.001m 0.025)
VH2 hold2 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 20.001m 0.3 40m 0.3 40.001m 0.15 60m 0.15 60.001m 0.025)

.save i(vh1) i(vh2)

* Use Gear integration and a low gmin, so that ringing and the default gmin do not hide picoamperes.
.options method=gear gmin=1e-15

.control
set num_threads=1
tran 100n 80m 0 20u

* current into each node over each level's last 5 ms, positive when the node droops
meas tran top1 avg i(vh1) from=15m to=20m
meas tran mid1 avg i(vh1) from=35m to=40m
meas tran low1 avg i(vh1) from=55m to=60m
meas tran step1 avg i(vh1) from=75m to=80m
meas tran top2 avg i(vh2) from=15m to=20m
meas tran mid2 avg i(vh2) from=35m to=40m
meas tran low2 avg i(vh2) from=55m to=60m
meas tran step2 avg i(vh2) from=75m to=80m
let leak_stage1_top_pa = -top1*1e12
let leak_stage1_mid_pa = -mid1*1e12
let leak_stage1_low_pa = -low1*1e12
let leak_stage1_step_pa = -step1*1e12
let leak_stage2_top_pa = -top2*1e12
let leak_stage2_mid_pa = -mid2*1e12
let leak_stage2_low_pa = -low2*1e12
let leak_stage2_step_pa = -step2*1e12
print leak_stage1_top_pa leak_stage1_mid_pa leak_stage1_low_pa leak_stage1_step_pa
print leak_stage2_top_pa leak_stage2_mid_pa leak_stage2_low_pa leak_stage2_step_pa
.endc
.end
