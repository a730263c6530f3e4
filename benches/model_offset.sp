* Comparator offset at each threshold, model block bench

* supply and trimmed bias, static
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IBIAS ibias 0 {ibias}
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* difference between each hold-node input and its threshold behind the VREF source, swept
VDIFF diff 0 0

* threshold 0.2625 V
VREF0 ref0 0 0.2625
RREF0 ref0 inm0 5k
CREF0 inm0 0 1p
EIN0 inp0 inm0 diff 0 1
XCMP0 vdd 0 vbp vbn inp0 inm0 out0 comparator_loaded
COUT0 out0 0 5f

* threshold 0.2875 V
VREF1 ref1 0 0.2875
RREF1 ref1 inm1 5k
CREF1 inm1 0 1p
EIN1 inp1 inm1 diff 0 1
XCMP1 vdd 0 vbp vbn inp1 inm1 out1 comparator_loaded
COUT1 out1 0 5f

* threshold 0.5625 V
VREF2 ref2 0 0.5625
RREF2 ref2 inm2 5k
CREF2 inm2 0 1p
EIN2 inp2 inm2 diff 0 1
XCMP2 vdd 0 vbp vbn inp2 inm2 out2 comparator_loaded
COUT2 out2 0 5f

* threshold 0.5875 V
VREF3 ref3 0 0.5875
RREF3 ref3 inm3 5k
CREF3 inm3 0 1p
EIN3 inp3 inm3 diff 0 1
XCMP3 vdd 0 vbp vbn inp3 inm3 out3 comparator_loaded
COUT3 out3 0 5f

* threshold 12.5 mV, where the gates bench trips both stages
VREF4 ref4 0 0.0125
RREF4 ref4 inm4 5k
CREF4 inm4 0 1p
EIN4 inp4 inm4 diff 0 1
XCMP4 vdd 0 vbp vbn inp4 inm4 out4 comparator_loaded
COUT4 out4 0 5f

.control
set num_threads=1
dc VDIFF -15m 15m 0.01m
let half = v(vdd)[0]/2

* input difference where each output crosses half the supply
meas dc cross0 find v(diff) when v(out0)=$&half
meas dc cross1 find v(diff) when v(out1)=$&half
meas dc cross2 find v(diff) when v(out2)=$&half
meas dc cross3 find v(diff) when v(out3)=$&half
meas dc cross4 find v(diff) when v(out4)=$&half
let offset_stage1_low_mv = cross0*1e3
let offset_stage2_low_mv = cross1*1e3
let offset_stage1_high_mv = cross2*1e3
let offset_stage2_high_mv = cross3*1e3
let offset_gate_mv = cross4*1e3
print offset_stage1_low_mv offset_stage2_low_mv offset_stage1_high_mv offset_stage2_high_mv offset_gate_mv
.endc
.end
