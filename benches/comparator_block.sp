* Comparator block bench
.include cells/bias.spice
.include cells/loaded/comparator_loaded.spice

.param vin=0.6 pre=-12.5m post=5m

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* threshold input
VREF ref 0 PWL(0 0 1u {vin})
RREF ref inm 5k
CREF inm 0 1p

* hold-node input at 0.6 V, then the start level and the step
VIN src 0 PWL(0 0 1u {vin} 4u {vin} 4.01u {vin+pre} 7u {vin+pre} 7.0001u {vin+post})
RIN src inp 100
CIN inp 0 2p

XCMP vdd 0 vbp vbn inp inm out comparator_loaded

* load as in the stages
COUT out 0 5f
XLP outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XLN outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

.save v(vdd) v(inp) v(inm) v(out) v(xcmp.s)
.save @m.xcmp.xmt.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcmp.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set num_threads=1

* run at 5 mV overdrive, tail read with both inputs at 0.6 V
tran 0.1n 7.5u 0 0.2n
meas tran supply find v(vdd) at=3.9u
meas tran tail_id find @m.xcmp.xmt.msky130_fd_pr__pfet_01v8_lvt[id] at=3.9u
meas tran tail_vdsat find @m.xcmp.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=3.9u
meas tran tail_vs find v(xcmp.s) at=3.9u
meas tran start find v(inp) at=6.99u
meas tran final find v(inp) at=7.5u
let half = supply/2
let middle = (start + final)/2
meas tran rise5 trig v(inp) val=$&middle rise=1 td=6.9u targ v(out) val=$&half rise=1 td=7u
let tail_ua = abs(tail_id)*1e6
let tail_vsd_margin_mv = (supply - tail_vs - abs(tail_vdsat))*1e3
let decision_5mv_ns = rise5*1e9
print tail_ua tail_vsd_margin_mv decision_5mv_ns

* run at 1.25 mV overdrive
alterparam post=1.25m
reset
tran 0.1n 7.5u 0 0.2n
meas tran supply find v(vdd) at=3.9u
meas tran start find v(inp) at=6.99u
meas tran final find v(inp) at=7.5u
let half = supply/2
let middle = (start + final)/2
meas tran rise1 trig v(inp) val=$&middle rise=1 td=6.9u targ v(out) val=$&half rise=1 td=7u
let decision_1mv25_ns = rise1*1e9
print decision_1mv25_ns

* run from one step above to 0.3 V below the threshold
* One step is the most that a stage holds above its threshold, because Done
* resets stage one and WE stops stage two's steps.
alterparam pre=25m
alterparam post=-0.3
reset
tran 0.1n 7.5u 0 0.2n
meas tran supply find v(vdd) at=3.9u
meas tran start find v(inp) at=6.99u
meas tran final find v(inp) at=7.5u
let half = supply/2
let middle = (start + final)/2
meas tran fall trig v(inp) val=$&middle fall=1 td=6.9u targ v(out) val=$&half fall=1 td=7u
let recovery_ns = fall*1e9
print recovery_ns

* run from 0.3 V above, for the datasheet
alterparam pre=0.3
reset
tran 0.1n 7.5u 0 0.2n
meas tran supply find v(vdd) at=3.9u
meas tran start find v(inp) at=6.99u
meas tran final find v(inp) at=7.5u
let half = supply/2
let middle = (start + final)/2
meas tran deep trig v(inp) val=$&middle fall=1 td=6.9u targ v(out) val=$&half fall=1 td=7u
let recovery_deep_ns = deep*1e9
print recovery_deep_ns
.endc
.end
