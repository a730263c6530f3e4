* Hold nodes of both stages, model block bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* trimmed bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u {ibias})
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* SPAD low, RANGE low, CLEAR from power-up to 4.1 us
VSPAD spad_src 0 0
RSPAD spad_src spad 200
VRANGE range_src 0 0
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 1u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* thresholds parked above every level that the injection reaches
V1L r1l 0 PWL(0 0 1u 0.75)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.75)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.75)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.75)
R2H r2h vref2h 5k
C2H vref2h 0 1p

XC vdd 0 ibias spad clear range vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter
CWE we 0 20f

* 5 uA into each hold node for 250 ns, 0.6 V on 2 pF
I1 0 hold1 PWL(0 0 4.5u 0 4.5001u 5u 4.75u 5u 4.7501u 0)
I2 0 hold2 PWL(0 0 4.5u 0 4.5001u 5u 4.75u 5u 4.7501u 0)

.save v(vdd) v(hold1) v(hold2)
.options method=gear

.control
set num_threads=1
tran 0.1n 4.8u 4.3u 2n

* reset level once the internal clear has released
meas tran v0_stage1 find v(hold1) at=4.49u
meas tran v0_stage2 find v(hold2) at=4.49u
let v0_stage1_mv = v0_stage1*1e3
let v0_stage2_mv = v0_stage2*1e3
print v0_stage1_mv v0_stage2_mv

* capacitance over six 40 ns segments of constant current
meas tran a0 find v(hold1) at=4.505u
meas tran a1 find v(hold1) at=4.545u
meas tran a2 find v(hold1) at=4.585u
meas tran a3 find v(hold1) at=4.625u
meas tran a4 find v(hold1) at=4.665u
meas tran a5 find v(hold1) at=4.705u
meas tran a6 find v(hold1) at=4.745u
meas tran b0 find v(hold2) at=4.505u
meas tran b1 find v(hold2) at=4.545u
meas tran b2 find v(hold2) at=4.585u
meas tran b3 find v(hold2) at=4.625u
meas tran b4 find v(hold2) at=4.665u
meas tran b5 find v(hold2) at=4.705u
meas tran b6 find v(hold2) at=4.745u
let cap_stage1_seg1_ff = 5u*40n/(a1 - a0)*1e15
let cap_stage1_seg2_ff = 5u*40n/(a2 - a1)*1e15
let cap_stage1_seg3_ff = 5u*40n/(a3 - a2)*1e15
let cap_stage1_seg4_ff = 5u*40n/(a4 - a3)*1e15
let cap_stage1_seg5_ff = 5u*40n/(a5 - a4)*1e15
let cap_stage1_seg6_ff = 5u*40n/(a6 - a5)*1e15
let cap_stage2_seg1_ff = 5u*40n/(b1 - b0)*1e15
let cap_stage2_seg2_ff = 5u*40n/(b2 - b1)*1e15
let cap_stage2_seg3_ff = 5u*40n/(b3 - b2)*1e15
let cap_stage2_seg4_ff = 5u*40n/(b4 - b3)*1e15
let cap_stage2_seg5_ff = 5u*40n/(b5 - b4)*1e15
let cap_stage2_seg6_ff = 5u*40n/(b6 - b5)*1e15
let level_seg1_mv = (a0 + a1)/2*1e3
let level_seg6_mv = (a5 + a6)/2*1e3
print cap_stage1_seg1_ff cap_stage1_seg2_ff cap_stage1_seg3_ff cap_stage1_seg4_ff cap_stage1_seg5_ff cap_stage1_seg6_ff
print cap_stage2_seg1_ff cap_stage2_seg2_ff cap_stage2_seg3_ff cap_stage2_seg4_ff cap_stage2_seg5_ff cap_stage2_seg6_ff
print level_seg1_mv level_seg6_mv
.endc
.end
