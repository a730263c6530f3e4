* Current switch charge per pulse, model block bench

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* SPAD-like pulses, 10 ns and 20 ns at their 50 % points, with 0.5 ns edges
VP10 p10 0 PULSE(0 {vdd} 3.99975u 0.5n 0.5n 9.5n 1 1)
RP10 p10 in10 200
VP20 p20 0 PULSE(0 {vdd} 3.99975u 0.5n 0.5n 19.5n 1 1)
RP20 p20 in20 200

* one steering path a held level: SPAD buffer, STEER gate, STEER wire, driver, switch, HOLD forced
* HOLD is held by a voltage source, whose current is the charge that the switch delivers at that
* level; the hold capacitance comes from the stage's own netlist in the hold bench.
* Each path has a bias block of its own, so that no path sees another's kick on VBP.
.subckt charge_path IN HOLD VDD VSS
IBIAS ibias VSS PWL(0 0 1u 0 1.5u {ibias})
RBIAS ibias VSS 10meg
CBIAS ibias VSS 0.5p
XBIAS VDD VSS ibias VBP VBPC VBN bias
XGATE IN PULSE VDD VSS spad_steer_gate
CWT PULSE VSS 8f  $ stage one's extracted PULSE1, the STEER wire estimate of stage two
XSTEER VDD VSS PULSE VDD VDD CHARGE CHARGEB steer_driver_loaded
CWC CHARGE VSS 3.1f  $ stage one's extracted CHARGE
CWCB CHARGEB VSS 2.6f  $ stage one's extracted CHARGEB
XSW VDD VSS VBP VBPC CHARGE CHARGEB HOLD current_switch_loaded
.ends charge_path

XP0 in10 h0 vdd 0 charge_path
VH0 h0 0 0.0
XP1 in10 h1 vdd 0 charge_path
VH1 h1 0 0.15
XP2 in10 h2 vdd 0 charge_path
VH2 h2 0 0.3
XP3 in10 h3 vdd 0 charge_path
VH3 h3 0 0.45
XP4 in10 h4 vdd 0 charge_path
VH4 h4 0 0.6
XP5 in20 h5 vdd 0 charge_path
VH5 h5 0 0.3

.save i(vh0) i(vh1) i(vh2) i(vh3) i(vh4) i(vh5)
.options method=gear

.control
set num_threads=1
tran 0.1n 4.1u 3.85u 1n

* charge into each forced HOLD over the pulse, less the idle current
meas tran idle0 avg i(vh0) from=3.9u to=3.99u
meas tran total0 integ i(vh0) from=3.99u to=4.07u
meas tran idle1 avg i(vh1) from=3.9u to=3.99u
meas tran total1 integ i(vh1) from=3.99u to=4.07u
meas tran idle2 avg i(vh2) from=3.9u to=3.99u
meas tran total2 integ i(vh2) from=3.99u to=4.07u
meas tran idle3 avg i(vh3) from=3.9u to=3.99u
meas tran total3 integ i(vh3) from=3.99u to=4.07u
meas tran idle4 avg i(vh4) from=3.9u to=3.99u
meas tran total4 integ i(vh4) from=3.99u to=4.07u
meas tran idle5 avg i(vh5) from=3.9u to=3.99u
meas tran total5 integ i(vh5) from=3.99u to=4.07u

let charge_0mv_fc = (total0 - idle0*80n)*1e15
let charge_150mv_fc = (total1 - idle1*80n)*1e15
let charge_300mv_fc = (total2 - idle2*80n)*1e15
let charge_450mv_fc = (total3 - idle3*80n)*1e15
let charge_600mv_fc = (total4 - idle4*80n)*1e15
let charge_300mv_20ns_fc = (total5 - idle5*80n)*1e15
print charge_0mv_fc charge_150mv_fc charge_300mv_fc charge_450mv_fc charge_600mv_fc charge_300mv_20ns_fc
.endc
.end
