* Latch and gate timings of both stages, model block bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* trimmed bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u {ibias})
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p

* RANGE low, CLEAR from power-up to 4.1 us and again for 10 ns at 6 us
VRANGE range_src 0 0
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 1u {vdd} 4.1u {vdd} 4.101u 0 6u 0 6.001u {vdd} 6.01u {vdd} 6.011u 0)
RCLEAR clear_src clear 1k

* four pulses at 5 Mcps: stage one trips on the first and third, and steers the second and fourth
VSPAD spad_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 200n 4)
RSPAD spad_src spad 200

* low thresholds half a step up, so that each stage trips on its first step
V1L r1l 0 PWL(0 0 1u 0.0125)
R1L r1l vref1l 5k
C1L vref1l 0 1p
V1H r1h 0 PWL(0 0 1u 0.5625)
R1H r1h vref1h 5k
C1H vref1h 0 1p
V2L r2l 0 PWL(0 0 1u 0.0125)
R2L r2l vref2l 5k
C2L vref2l 0 1p
V2H r2h 0 PWL(0 0 1u 0.5875)
R2H r2h vref2h 5k
C2H vref2h 0 1p

XC vdd 0 ibias spad clear range vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter
CWE we 0 20f

.save v(vdd) v(spad) v(clear) v(done1) v(we) v(hold1) v(xc.clri) v(xc.steer) v(xc.comp2)
.save v(xc.xs1_lo) v(xc.xs1_cmp) v(xc.xs1_rsg)
.options method=gear

.control
set num_threads=1
tran 0.1n 6.3u 3.9u 0.5n
meas tran supply find v(vdd) at=4.4u
let half = supply/2

* internal clear released by CLEAR with both comparators low
meas tran clear_fall when v(clear)=$&half fall=1 from=3.9u
meas tran clri_fall when v(xc.clri)=$&half fall=1 from=3.9u
let clri_release_ns = (clri_fall - clear_fall)*1e9

* Done latch closed by a SPAD rise and opened by its fall, first pulse
meas tran spad_rise1 when v(spad)=$&half rise=1 from=4.4u
meas tran spad_fall1 when v(spad)=$&half fall=1 from=4.4u
meas tran latch_closed when v(xc.xs1_lo)=$&half fall=1 from=4.4u
meas tran latch_open when v(xc.xs1_lo)=$&half rise=1 from=4.4u
let latch_close_ns = (latch_closed - spad_rise1)*1e9
let latch_open_ns = (latch_open - spad_fall1)*1e9

* Done after the comparator, first pulse
meas tran cmp_rise when v(xc.xs1_cmp)=$&half rise=1 from=4.4u
meas tran done_rise when v(done1)=$&half rise=1 from=4.4u
let done_set_ns = (done_rise - cmp_rise)*1e9
let decision_window_ns = (done_rise - spad_fall1)*1e9
let cmp_after_rise_ns = (cmp_rise - spad_rise1)*1e9

* steered pulse: STEER, reset release and Done's fall, second pulse
meas tran spad_rise2 when v(spad)=$&half rise=2 from=4.4u
meas tran spad_fall2 when v(spad)=$&half fall=2 from=4.4u
meas tran steer_rise when v(xc.steer)=$&half rise=1 from=4.4u
meas tran steer_fall when v(xc.steer)=$&half fall=1 from=4.4u
meas tran reset_fall when v(xc.xs1_rsg)=$&half fall=1 from=spad_fall2
meas tran done_fall when v(done1)=$&half fall=1 from=4.4u
let steer_delay_ns = (steer_rise - spad_rise2)*1e9
let steer_width_ns = (steer_fall - steer_rise)*1e9
let reset_release_ns = (reset_fall - spad_fall2)*1e9
let done_clear_ns = (done_fall - spad_fall2)*1e9

* WE after stage two's comparator, which rises on its first step
meas tran comp2_rise when v(xc.comp2)=$&half rise=1 from=4.4u
meas tran we_rise when v(we)=$&half rise=1 from=4.4u
let we_set_ns = (we_rise - comp2_rise)*1e9
let comp2_after_rise_ns = (comp2_rise - spad_rise2)*1e9

* second CLEAR with stage two's comparator high: CLRI waits for it
meas tran clri_rise2 when v(xc.clri)=$&half rise=1 from=5.9u
meas tran clear_rise2 when v(clear)=$&half rise=1 from=5.9u
meas tran clear_fall2 when v(clear)=$&half fall=1 from=5.9u
meas tran comp2_fall when v(xc.comp2)=$&half fall=1 from=5.9u
meas tran clri_fall2 when v(xc.clri)=$&half fall=1 from=5.9u
meas tran we_fall when v(we)=$&half fall=1 from=5.9u
let clri_set_ns = (clri_rise2 - clear_rise2)*1e9
let clri_after_comparator_ns = (clri_fall2 - comp2_fall)*1e9
let clri_after_clear_ns = (clri_fall2 - clear_fall2)*1e9
let we_clear_ns = (we_fall - clri_rise2)*1e9

print clri_release_ns latch_close_ns latch_open_ns done_set_ns decision_window_ns
print steer_delay_ns steer_width_ns reset_release_ns done_clear_ns we_set_ns
print clri_set_ns clri_after_comparator_ns clri_after_clear_ns we_clear_ns
print cmp_after_rise_ns comp2_after_rise_ns
.endc
.end
