* RANGE change before CLEAR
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

* RANGE high for the first frame, low from 6 us, before the CLEAR at 7 us
VRANGE range_src 0 PWL(0 0 1u {vdd} 6u {vdd} 6.001u 0)
RRANGE range_src range 1k
VCLEAR clear_src 0 PWL(0 0 4u 0 4.001u {vdd} 4.1u {vdd} 4.101u 0 7u 0 7.001u {vdd} 7.01u {vdd} 7.011u 0)
RCLEAR clear_src clear 1k

* 15 steps into stage two at 20 Mcps, then steps again after the CLEAR
VPULSE pulse_src 0 PULSE(0 {vdd} 4.49975u 0.5n 0.5n 9.5n 50n 15)
VAGAIN pulse_again pulse_src PULSE(0 {vdd} 7.49975u 0.5n 0.5n 9.5n 50n 14)
RPULSE pulse_again pulse 200
XGATE pulse steer2 vdd 0 steer_gate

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

* stage one idle, its STEER loaded by a second stage two, and the stage two under test
XS1 vdd 0 vbp vbpc vbn 0 clear range vref1l vref1h comp2 steer1 clri done1 hold1 stage1
XS2 vdd 0 vbp vbpc vbn steer2 clri range vref2l vref2h comp2 we hold2 stage2
XLOAD vdd 0 vbp vbpc vbn steer1 clri range vref2l vref2l load_comp load_we load_hold stage2
CWE we 0 20f

.save v(vdd) v(we) v(hold2) v(clri)

.options klu method=gear trtol=2

.control
set num_threads=1
tran 0.1n 8.3u 0 20n

* WE must stay low from the RANGE change to the CLEAR
meas tran supply find v(vdd) at=4.4u
meas tran held find v(hold2) at=5.99u
meas tran we_before_clear_v max v(we) from=5.2u to=7u

* after the CLEAR the low range counts 12 steps
let half = supply/2
meas tran twe when v(we)=$&half rise=1 td=7.1u
let steps_after_clear = floor((twe - 7.49975u)/50n) + 1
let held_mv = held*1e3
print held_mv we_before_clear_v steps_after_clear
.endc
.end
