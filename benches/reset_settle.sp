* Stage one's reset in the steered pulse, high range

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* RANGE high, CLEAR from power-up until the bias has settled
VRANGE range_src 0 PWL(0 0 1u {vdd})
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 1u {vdd} 4.1u {vdd} 4.101u 0)
RCLEAR clear_src clear 1k

* SPAD at 20 Mcps: stage one fills to its high-range trip, the next pulse is steered and resets
* it. 30 pulses leave room for the smaller untrimmed step at ss_cold.
VSPAD spad_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 30)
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

.save v(vdd) v(spad) v(hold1) v(done1) v(xc.xs1_rsg) v(xc.xs1_cmp)

.options klu method=gear trtol=1 reltol=1e-4 abstol=1e-10

.control
set num_threads=1
tran 0.1n 6.1u 0 2n

* HOLD with the reset on and settled, just before CLEAR falls
meas tran held_on find v(hold1) at=4.09u

* the steered pulse, found by the reset's first rise after CLEAR: its fall, the comparator's
* fall and the reset's release
let half = 0.5*v(vdd)[length(v(vdd))-1]
let high = 0.9*v(vdd)[length(v(vdd))-1]
meas tran reset_start when v(xc.xs1_rsg)=$&half rise=1 from=4.2u
meas tran steered_fall when v(spad)=$&half fall=1 from=$&reset_start
meas tran comparator_fall when v(xc.xs1_cmp)=$&half fall=1 from=$&reset_start
meas tran release when v(xc.xs1_rsg)=$&high fall=1 from=$&reset_start
meas tran held_release find v(hold1) at=$&release
meas tran held_before find v(hold1) at=$&reset_start

* print the level left at release, and how long before the pulse's end the comparator fell
let reset_error_mv = (held_release - held_on)*1e3
let comparator_fall_margin_ns = (steered_fall - comparator_fall)*1e9
let release_after_fall_ns = (release - steered_fall)*1e9
let done_after_v = v(done1)[length(v(done1))-1]
let reset_from_mv = (held_before - held_on)*1e3
print reset_error_mv comparator_fall_margin_ns release_after_fall_ns reset_from_mv done_after_v
.endc
.end
