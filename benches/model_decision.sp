* Comparator decision and recovery, model block bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* one comparator a threshold and overdrive, with a bias block of its own
* Shared bias lines carried every copy's kickback and slowed the 0.5 mV decision by 6 ns.
* VREF comes through 5 kohm and 1 pF. The hold node ramps by one 25 mV step over a 10 ns
* pulse and ends the overdrive above the threshold plus the offset that the offset bench
* measured (offset_l, offset_h, offset_g), then resets to 0 V in 1 ns.
.subckt decision VDD OUT level=0.2625 offset=0 over=1m step=25m
IBIAS ibias 0 PWL(0 0 1u 0 1.5u {ibias})
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS VDD 0 ibias vbp vbpc vbn bias
VREF ref 0 PWL(0 0 1u {level})
RREF ref inm 5k
CREF inm 0 1p
VIN src 0 PWL(0 0 1u {level+offset+over-step} 4u {level+offset+over-step} 4.01u {level+offset+over} 4.3u {level+offset+over} 4.301u 0)
RIN src inp 100
CIN inp 0 2p
VTHR thr 0 {level+offset}
XCMP VDD 0 vbp vbn inp inm OUT comparator_loaded
COUT OUT 0 5f
XLP outb OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ the Done latch's gate
XLN outb OUT 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ the Done latch's gate
.ends decision

Xd0_0 vdd od0_0 decision level=0.2625 offset={offset_l} over=0.5m
Xd0_1 vdd od0_1 decision level=0.2625 offset={offset_l} over=1.25m
Xd0_2 vdd od0_2 decision level=0.2625 offset={offset_l} over=5m
Xd0_3 vdd od0_3 decision level=0.2625 offset={offset_l} over=20m
Xd0_4 vdd od0_4 decision level=0.2625 offset={offset_l} over=2.5m
Xd0_5 vdd od0_5 decision level=0.2625 offset={offset_l} over=12.5m
Xd1_0 vdd od1_0 decision level=0.2875 offset={offset_l} over=0.5m
Xd1_1 vdd od1_1 decision level=0.2875 offset={offset_l} over=1.25m
Xd1_2 vdd od1_2 decision level=0.2875 offset={offset_l} over=5m
Xd1_3 vdd od1_3 decision level=0.2875 offset={offset_l} over=20m
Xd1_4 vdd od1_4 decision level=0.2875 offset={offset_l} over=2.5m
Xd1_5 vdd od1_5 decision level=0.2875 offset={offset_l} over=12.5m
Xd2_0 vdd od2_0 decision level=0.5625 offset={offset_h} over=0.5m
Xd2_1 vdd od2_1 decision level=0.5625 offset={offset_h} over=1.25m
Xd2_2 vdd od2_2 decision level=0.5625 offset={offset_h} over=5m
Xd2_3 vdd od2_3 decision level=0.5625 offset={offset_h} over=20m
Xd3_0 vdd od3_0 decision level=0.5875 offset={offset_h} over=0.5m
Xd3_1 vdd od3_1 decision level=0.5875 offset={offset_h} over=1.25m
Xd3_2 vdd od3_2 decision level=0.5875 offset={offset_h} over=5m
Xd3_3 vdd od3_3 decision level=0.5875 offset={offset_h} over=20m

* the gates bench's threshold of 12.5 mV, for the comparator's lag in the stage
Xd4_0 vdd od4_0 decision level=0.0125 offset={offset_g} over=0.5m
Xd4_1 vdd od4_1 decision level=0.0125 offset={offset_g} over=1.25m
Xd4_2 vdd od4_2 decision level=0.0125 offset={offset_g} over=5m
Xd4_3 vdd od4_3 decision level=0.0125 offset={offset_g} over=20m

.save v(vdd) v(od0_0) v(xd0_0.inp) v(xd0_0.thr) v(od0_1) v(xd0_1.inp) v(xd0_1.thr) v(od0_2) v(xd0_2.inp) v(xd0_2.thr) v(od0_3) v(xd0_3.inp) v(xd0_3.thr) v(od0_4) v(xd0_4.inp) v(xd0_4.thr) v(od0_5) v(xd0_5.inp) v(xd0_5.thr) v(od1_0) v(xd1_0.inp) v(xd1_0.thr) v(od1_1) v(xd1_1.inp) v(xd1_1.thr) v(od1_2) v(xd1_2.inp) v(xd1_2.thr) v(od1_3) v(xd1_3.inp) v(xd1_3.thr) v(od1_4) v(xd1_4.inp) v(xd1_4.thr) v(od1_5) v(xd1_5.inp) v(xd1_5.thr) v(od2_0) v(xd2_0.inp) v(xd2_0.thr) v(od2_1) v(xd2_1.inp) v(xd2_1.thr) v(od2_2) v(xd2_2.inp) v(xd2_2.thr) v(od2_3) v(xd2_3.inp) v(xd2_3.thr) v(od3_0) v(xd3_0.inp) v(xd3_0.thr) v(od3_1) v(xd3_1.inp) v(xd3_1.thr) v(od3_2) v(xd3_2.inp) v(xd3_2.thr) v(od3_3) v(xd3_3.inp) v(xd3_3.thr) v(od4_0) v(xd4_0.inp) v(xd4_0.thr) v(od4_1) v(xd4_1.inp) v(xd4_1.thr) v(od4_2) v(xd4_2.inp) v(xd4_2.thr) v(od4_3) v(xd4_3.inp) v(xd4_3.thr)
.options method=gear

.control
set num_threads=1
tran 0.1n 4.4u 3.9u 1n
meas tran supply find v(vdd) at=3.95u
let half = supply/2

* input crossing of threshold and offset to output crossing
meas tran crossd0_0 when v(xd0_0.inp)=v(xd0_0.thr) rise=1 from=3.999u
meas tran outd0_0 when v(od0_0)=$&half rise=1 from=3.999u
let decision_stage1_low_0p5_ns = (outd0_0 - crossd0_0)*1e9
meas tran crossd0_1 when v(xd0_1.inp)=v(xd0_1.thr) rise=1 from=3.999u
meas tran outd0_1 when v(od0_1)=$&half rise=1 from=3.999u
let decision_stage1_low_1p25_ns = (outd0_1 - crossd0_1)*1e9
meas tran crossd0_2 when v(xd0_2.inp)=v(xd0_2.thr) rise=1 from=3.999u
meas tran outd0_2 when v(od0_2)=$&half rise=1 from=3.999u
let decision_stage1_low_5_ns = (outd0_2 - crossd0_2)*1e9
meas tran crossd0_3 when v(xd0_3.inp)=v(xd0_3.thr) rise=1 from=3.999u
meas tran outd0_3 when v(od0_3)=$&half rise=1 from=3.999u
let decision_stage1_low_20_ns = (outd0_3 - crossd0_3)*1e9
meas tran crossd0_4 when v(xd0_4.inp)=v(xd0_4.thr) rise=1 from=3.999u
meas tran outd0_4 when v(od0_4)=$&half rise=1 from=3.999u
let decision_stage1_low_2p5_ns = (outd0_4 - crossd0_4)*1e9
meas tran crossd0_5 when v(xd0_5.inp)=v(xd0_5.thr) rise=1 from=3.999u
meas tran outd0_5 when v(od0_5)=$&half rise=1 from=3.999u
let decision_stage1_low_12p5_ns = (outd0_5 - crossd0_5)*1e9
meas tran crossd1_0 when v(xd1_0.inp)=v(xd1_0.thr) rise=1 from=3.999u
meas tran outd1_0 when v(od1_0)=$&half rise=1 from=3.999u
let decision_stage2_low_0p5_ns = (outd1_0 - crossd1_0)*1e9
meas tran crossd1_1 when v(xd1_1.inp)=v(xd1_1.thr) rise=1 from=3.999u
meas tran outd1_1 when v(od1_1)=$&half rise=1 from=3.999u
let decision_stage2_low_1p25_ns = (outd1_1 - crossd1_1)*1e9
meas tran crossd1_2 when v(xd1_2.inp)=v(xd1_2.thr) rise=1 from=3.999u
meas tran outd1_2 when v(od1_2)=$&half rise=1 from=3.999u
let decision_stage2_low_5_ns = (outd1_2 - crossd1_2)*1e9
meas tran crossd1_3 when v(xd1_3.inp)=v(xd1_3.thr) rise=1 from=3.999u
meas tran outd1_3 when v(od1_3)=$&half rise=1 from=3.999u
let decision_stage2_low_20_ns = (outd1_3 - crossd1_3)*1e9
meas tran crossd1_4 when v(xd1_4.inp)=v(xd1_4.thr) rise=1 from=3.999u
meas tran outd1_4 when v(od1_4)=$&half rise=1 from=3.999u
let decision_stage2_low_2p5_ns = (outd1_4 - crossd1_4)*1e9
meas tran crossd1_5 when v(xd1_5.inp)=v(xd1_5.thr) rise=1 from=3.999u
meas tran outd1_5 when v(od1_5)=$&half rise=1 from=3.999u
let decision_stage2_low_12p5_ns = (outd1_5 - crossd1_5)*1e9
meas tran crossd2_0 when v(xd2_0.inp)=v(xd2_0.thr) rise=1 from=3.999u
meas tran outd2_0 when v(od2_0)=$&half rise=1 from=3.999u
let decision_stage1_high_0p5_ns = (outd2_0 - crossd2_0)*1e9
meas tran crossd2_1 when v(xd2_1.inp)=v(xd2_1.thr) rise=1 from=3.999u
meas tran outd2_1 when v(od2_1)=$&half rise=1 from=3.999u
let decision_stage1_high_1p25_ns = (outd2_1 - crossd2_1)*1e9
meas tran crossd2_2 when v(xd2_2.inp)=v(xd2_2.thr) rise=1 from=3.999u
meas tran outd2_2 when v(od2_2)=$&half rise=1 from=3.999u
let decision_stage1_high_5_ns = (outd2_2 - crossd2_2)*1e9
meas tran crossd2_3 when v(xd2_3.inp)=v(xd2_3.thr) rise=1 from=3.999u
meas tran outd2_3 when v(od2_3)=$&half rise=1 from=3.999u
let decision_stage1_high_20_ns = (outd2_3 - crossd2_3)*1e9
meas tran crossd3_0 when v(xd3_0.inp)=v(xd3_0.thr) rise=1 from=3.999u
meas tran outd3_0 when v(od3_0)=$&half rise=1 from=3.999u
let decision_stage2_high_0p5_ns = (outd3_0 - crossd3_0)*1e9
meas tran crossd3_1 when v(xd3_1.inp)=v(xd3_1.thr) rise=1 from=3.999u
meas tran outd3_1 when v(od3_1)=$&half rise=1 from=3.999u
let decision_stage2_high_1p25_ns = (outd3_1 - crossd3_1)*1e9
meas tran crossd3_2 when v(xd3_2.inp)=v(xd3_2.thr) rise=1 from=3.999u
meas tran outd3_2 when v(od3_2)=$&half rise=1 from=3.999u
let decision_stage2_high_5_ns = (outd3_2 - crossd3_2)*1e9
meas tran crossd3_3 when v(xd3_3.inp)=v(xd3_3.thr) rise=1 from=3.999u
meas tran outd3_3 when v(od3_3)=$&half rise=1 from=3.999u
let decision_stage2_high_20_ns = (outd3_3 - crossd3_3)*1e9

meas tran crossd4_0 when v(xd4_0.inp)=v(xd4_0.thr) rise=1 from=3.999u
meas tran outd4_0 when v(od4_0)=$&half rise=1 from=3.999u
let decision_gate_0p5_ns = (outd4_0 - crossd4_0)*1e9
meas tran crossd4_1 when v(xd4_1.inp)=v(xd4_1.thr) rise=1 from=3.999u
meas tran outd4_1 when v(od4_1)=$&half rise=1 from=3.999u
let decision_gate_1p25_ns = (outd4_1 - crossd4_1)*1e9
meas tran crossd4_2 when v(xd4_2.inp)=v(xd4_2.thr) rise=1 from=3.999u
meas tran outd4_2 when v(od4_2)=$&half rise=1 from=3.999u
let decision_gate_5_ns = (outd4_2 - crossd4_2)*1e9
meas tran crossd4_3 when v(xd4_3.inp)=v(xd4_3.thr) rise=1 from=3.999u
meas tran outd4_3 when v(od4_3)=$&half rise=1 from=3.999u
let decision_gate_20_ns = (outd4_3 - crossd4_3)*1e9

* reset's middle to output fall, from 5 mV above the threshold
meas tran falld0_2 when v(od0_2)=$&half fall=1 from=4.3u
let recovery_stage1_low_ns = (falld0_2 - 4.3u)*1e9 - 0.5
meas tran falld1_2 when v(od1_2)=$&half fall=1 from=4.3u
let recovery_stage2_low_ns = (falld1_2 - 4.3u)*1e9 - 0.5
meas tran falld2_2 when v(od2_2)=$&half fall=1 from=4.3u
let recovery_stage1_high_ns = (falld2_2 - 4.3u)*1e9 - 0.5
meas tran falld3_2 when v(od3_2)=$&half fall=1 from=4.3u
let recovery_stage2_high_ns = (falld3_2 - 4.3u)*1e9 - 0.5

print decision_gate_0p5_ns decision_gate_1p25_ns decision_gate_5_ns decision_gate_20_ns
print decision_stage1_low_0p5_ns decision_stage1_low_1p25_ns decision_stage1_low_5_ns decision_stage1_low_20_ns decision_stage1_low_2p5_ns decision_stage1_low_12p5_ns decision_stage2_low_0p5_ns decision_stage2_low_1p25_ns decision_stage2_low_5_ns decision_stage2_low_20_ns decision_stage2_low_2p5_ns decision_stage2_low_12p5_ns decision_stage1_high_0p5_ns decision_stage1_high_1p25_ns decision_stage1_high_5_ns decision_stage1_high_20_ns decision_stage2_high_0p5_ns decision_stage2_high_1p25_ns decision_stage2_high_5_ns decision_stage2_high_20_ns recovery_stage1_low_ns recovery_stage2_low_ns recovery_stage1_high_ns recovery_stage2_high_ns
.endc
.end
