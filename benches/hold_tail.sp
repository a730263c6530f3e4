* Stage two's level after a step, over 20 ms

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* RANGE low, one CLEAR after the bias has settled
VRANGE range_src 0 0
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* four SPAD pulses at 20 Mcps, all steered into stage two
* VREF1L falls 50 mV below V0 once CLRI has released, so Done stays set.
VSPAD spad_src 0 PWL(0 0 4.49975u 0 4.50025u {vdd} 4.50975u {vdd} 4.51025u 0
+ 4.54975u 0 4.55025u {vdd} 4.55975u {vdd} 4.56025u 0 4.59975u 0 4.60025u {vdd} 4.60975u {vdd} 4.61025u 0
+ 4.64975u 0 4.65025u {vdd} 4.65975u {vdd} 4.66025u 0)
RSPAD spad_src spad 200

* thresholds
V1L r1l 0 PWL(0 0 1u 0.2625 4.3u 0.2625 4.35u -0.05)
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

.save v(hold2)

* The time step grows to 5 us after the pulses, which resolves a tail that falls as 1/t.
.options klu method=gear trtol=1 abstol=1e-12 gmin=1e-15

.control
set num_threads=1
tran 0.1n 24.7m 0 5u

* stage two's level at decades after the last pulse's fall
meas tran v0 find v(hold2) at=4.49u
meas tran level_200n find v(hold2) at=4.861u
meas tran level_10u find v(hold2) at=14.661u
meas tran level_1m find v(hold2) at=1.004661m
meas tran level_20m find v(hold2) at=20.004661m

* print the rise from 200 ns on in mV, and the four steps' height in steps
let tail_10u_mv = (level_10u - level_200n)*1e3
let tail_1m_mv = (level_1m - level_200n)*1e3
let tail_20m_mv = (level_20m - level_200n)*1e3
let filled_steps = (level_200n - v0)/0.025
print tail_10u_mv tail_1m_mv tail_20m_mv filled_steps
.endc
.end
