* RANGE change before CLEAR

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* RANGE high for the first frame, low from 8 us, before the CLEAR at 9 us
VRANGE range_src 0 PWL(0 0 1u {vdd} 8u {vdd} 8.001u 0)
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0 9u 0 9.001u {vdd} 9.01u {vdd} 9.011u 0)
RCLEAR clear_src clear 1k

* 15 steps into stage two at 20 Mcps, then steps again after the CLEAR
* With stage one's threshold 50 mV below V0, its comparator stays high, Done
* stays set, and every pulse is steered into stage two. Each threshold is
* lowered only after CLRI has released, because CLRI waits for both
* comparators to read low.
VPULSE spad_first 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 15)
VAGAIN spad_src spad_first PULSE(0 {vdd} 9.49975u 0.5n 0.5n 9.5n 50n 14)
RSPAD spad_src spad 200

* thresholds
V1L r1l 0 PWL(0 0 1u 0.7 9.3u 0.7 9.35u -0.05)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.7 4.3u 0.7 4.35u -0.05 5.5u -0.05 5.55u 0.7)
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

.save v(vdd) v(we) v(hold2)

* trtol 1, as in the count benches: at 2, stage one's internal clear latch flipped for 2 ns
* as its comparator fell after the 12th steered pulse, and reset stage two. abstol 1e-10: at
* the default 1 pA, the macro's extraction took about 55 Newton iterations a time point from
* power-up on.
.options klu method=gear trtol=1 abstol=1e-10

.control
set num_threads=1
tran 0.1n 10.3u 0 20n

* WE must stay low from the RANGE change to the CLEAR
meas tran supply find v(vdd) at=4.4u
meas tran held find v(hold2) at=7.99u
meas tran we_before_clear_v max v(we) from=7.6u to=9u

* after the CLEAR the low range counts 12 steps
let half = supply/2
meas tran twe when v(we)=$&half rise=1 td=9.1u
let steps_after_clear = floor((twe - 9.49975u)/50n) + 1
let held_mv = held*1e3
print held_mv we_before_clear_v steps_after_clear
.endc
.end
