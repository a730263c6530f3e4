* Bias and current switch headroom bench
.include cells/bias.spice
.include cells/loaded/current_switch_loaded.spice

* supply
VSUP vsup 0 PWL(0 0 1u {vdd})
RSUP vsup vdd 1

* bias current sink, enabled after the supply ramp
IBIAS ibias 0 PWL(0 0 1u 0 1.5u 5u)
RBIAS ibias 0 10meg
CBIAS ibias 0 0.5p
XBIAS vdd 0 ibias vbp vbpc vbn bias

* both switches charging, one into the high-range top and one into 0 V
XSW vdd 0 vbp vbpc vdd 0 hold current_switch_loaded
VHOLD hold 0 PWL(0 0 1u 0.65)
XSW0 vdd 0 vbp vbpc vdd 0 hold0 current_switch_loaded
VHOLD0 hold0 0 0

.save v(vdd) v(ibias) v(hold) v(xsw.d) v(xsw.sh) i(vhold) i(vhold0)
.save @m.xsw.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
set num_threads=1
tran 1n 6u

* read the settled state
meas tran supply find v(vdd) at=6u
meas tran pin find v(ibias) at=6u
meas tran drain find v(xsw.d) at=6u
meas tran main_vdsat find @m.xsw.xmm.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=6u
meas tran cascode_source find v(xsw.sh) at=6u
meas tran cascode_drain find v(hold) at=6u
meas tran cascode_vdsat find @m.xsw.xmch.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=6u
meas tran out_top find i(vhold) at=6u
meas tran out_zero find i(vhold0) at=6u

let main_vsd_margin_mv = (supply - drain - abs(main_vdsat))*1e3
let ibias_pin_v = pin
let ibias_pin_top_margin_mv = (supply - 0.5 - pin)*1e3
let cascode_vsd_margin_mv = (cascode_source - cascode_drain - abs(cascode_vdsat))*1e3
let output_ua = out_top*1e6
let mirror_out_ppm = (out_top/out_zero - 1)*1e6
print main_vsd_margin_mv ibias_pin_v ibias_pin_top_margin_mv
print cascode_vsd_margin_mv output_ua mirror_out_ppm
.endc
.end
