* Supply current bench, low range at 1 Mcps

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

* two stage-one cycles of 12 pulses at 1 Mcps
VSPAD spad_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 1u 24)
RSPAD spad_src spad 200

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

.save i(vsup) v(hold2)

.options klu method=gear trtol=1

.control
set num_threads=1
tran 0.1n 28.5u 0 20n

* average over 24 whole periods from just before the first pulse
* IBIAS flows from VDD through the bias leg into the sink, so it is included.
meas tran supply_avg avg i(vsup) from=4.49u to=28.49u
let idd_ua = -supply_avg*1e6

* stage two's steps, so a channel that did not count cannot pass
meas tran hold2_start find v(hold2) at=4.49u
meas tran hold2_end find v(hold2) at=28.49u
let counted_steps = (hold2_end - hold2_start)/0.025
print idd_ua counted_steps
.endc
.end
