* Hold node leakage by device
.include cells/bias.spice
.include cells/loaded/current_switch_loaded.spice
.include cells/loaded/comparator_loaded.spice
.include cells/loaded/steer_driver_loaded.spice
.include cells/loaded/reset_driver_loaded.spice

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* idle steering and reset drivers, as in stage two between steps
VPULSE pulse_src 0 0
RPULSE pulse_src pulse 200
VHIGH high_src 0 PWL(0 0 1u {vdd})
RHIGH high_src high 1k
XSTEER vdd 0 pulse high high charge chargeb steer_driver_loaded
XRESET vdd 0 high high rsg reset_driver_loaded

* threshold
VREF ref 0 PWL(0 0 1u 0.5875)
RREF ref inm 5k
CREF inm 0 1p

* each device's HOLD terminal on a source of its own, top then one step
* Each level is held 20 ms, so that the cascode's source node has finished its discharge.
VSW hold_sw 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 20.001m 0.025)
VRS hold_rs 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 20.001m 0.025)
VCMP hold_cmp 0 PWL(0 0 4u 0 5u 0.575 20m 0.575 20.001m 0.025)
XSW vdd 0 vbp vbpc charge chargeb hold_sw current_switch_loaded
XCMP vdd 0 vbp vbn hold_cmp inm out comparator_loaded
COUT out 0 5f

* stage two's reset switch, the same lines as in the stage
XMRS1 hold_rs rsg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same switch as stage one's, same V0 and leakage
XMRS2 hold_rs rsg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger

.save i(vsw) i(vrs) i(vcmp)
.save @m.xmrs1.msky130_fd_pr__nfet_01v8[id] @m.xmrs1.msky130_fd_pr__nfet_01v8[ibd]
.save @m.xmrs2.msky130_fd_pr__nfet_01v8[id] @m.xmrs2.msky130_fd_pr__nfet_01v8[ibd]
.save @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[ibd]
.save @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[id] @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[ibd]

.options method=gear gmin=1e-15

.control
set num_threads=1
tran 100n 40m 0 20u

* average over the top level's last 5 ms
meas tran sw avg i(vsw) from=15m to=20m
meas tran rs avg i(vrs) from=15m to=20m
meas tran cmp avg i(vcmp) from=15m to=20m
meas tran rs1_channel avg @m.xmrs1.msky130_fd_pr__nfet_01v8[id] from=15m to=20m
meas tran rs2_channel avg @m.xmrs2.msky130_fd_pr__nfet_01v8[id] from=15m to=20m
meas tran rs1_junction avg @m.xmrs1.msky130_fd_pr__nfet_01v8[ibd] from=15m to=20m
meas tran rs2_junction avg @m.xmrs2.msky130_fd_pr__nfet_01v8[ibd] from=15m to=20m
meas tran cascode_channel avg @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[id] from=15m to=20m
meas tran cascode_junction avg @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[ibd] from=15m to=20m
meas tran steer_channel avg @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[id] from=15m to=20m
meas tran steer_junction avg @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[ibd] from=15m to=20m

* print each part in fA, positive out of HOLD; the off steering switch feeds SH, which the
* cascode's channel passes on to HOLD
let reset_top_fa = -rs*1e15
let reset_channel_top_fa = (rs1_channel + rs2_channel)*1e15
let reset_junction_top_fa = -(rs1_junction + rs2_junction)*1e15
let switch_top_fa = -sw*1e15
let cascode_channel_top_fa = -cascode_channel*1e15
let cascode_junction_top_fa = cascode_junction*1e15
let steer_off_into_sh_top_fa = steer_channel*1e15
let steer_junction_into_sh_top_fa = -steer_junction*1e15
let comparator_top_fa = -cmp*1e15
let net_top_fa = reset_top_fa + switch_top_fa + comparator_top_fa
print reset_top_fa reset_channel_top_fa reset_junction_top_fa switch_top_fa
print cascode_channel_top_fa cascode_junction_top_fa steer_off_into_sh_top_fa steer_junction_into_sh_top_fa
print comparator_top_fa net_top_fa

* average over the step level's last 5 ms
meas tran sw avg i(vsw) from=35m to=40m
meas tran rs avg i(vrs) from=35m to=40m
meas tran cmp avg i(vcmp) from=35m to=40m
meas tran rs1_channel avg @m.xmrs1.msky130_fd_pr__nfet_01v8[id] from=35m to=40m
meas tran rs2_channel avg @m.xmrs2.msky130_fd_pr__nfet_01v8[id] from=35m to=40m
meas tran rs1_junction avg @m.xmrs1.msky130_fd_pr__nfet_01v8[ibd] from=35m to=40m
meas tran rs2_junction avg @m.xmrs2.msky130_fd_pr__nfet_01v8[ibd] from=35m to=40m
meas tran cascode_channel avg @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[id] from=35m to=40m
meas tran cascode_junction avg @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[ibd] from=35m to=40m
meas tran steer_channel avg @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[id] from=35m to=40m
meas tran steer_junction avg @m.xsw.xmsh.msky130_fd_pr__pfet_01v8_lvt[ibd] from=35m to=40m

* print each part in fA, positive out of HOLD; the off steering switch feeds SH, which the
* cascode's channel passes on to HOLD
let reset_step_fa = -rs*1e15
let reset_channel_step_fa = (rs1_channel + rs2_channel)*1e15
let reset_junction_step_fa = -(rs1_junction + rs2_junction)*1e15
let switch_step_fa = -sw*1e15
let cascode_channel_step_fa = -cascode_channel*1e15
let cascode_junction_step_fa = cascode_junction*1e15
let steer_off_into_sh_step_fa = steer_channel*1e15
let steer_junction_into_sh_step_fa = -steer_junction*1e15
let comparator_step_fa = -cmp*1e15
let net_step_fa = reset_step_fa + switch_step_fa + comparator_step_fa
print reset_step_fa reset_channel_step_fa reset_junction_step_fa switch_step_fa
print cascode_channel_step_fa cascode_junction_step_fa steer_off_into_sh_step_fa steer_junction_into_sh_step_fa
print comparator_step_fa net_step_fa
.endc
.end
