* Reset switch candidates, leakage and on resistance

* Each candidate's drain sits on a source of its own at the high-range top or at one step, gate
* and source at VSS. Series pairs leave their middle node floating, as a stacked switch does.
.param top=0.575 low=0.025

* today's two fingers of 1/0.18
VAT at 0 {top}
VAS as 0 {low}
XAT1 at 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAT2 at 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAS1 as 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAS2 as 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the first switch, two fingers of 2/0.18
VBT bt 0 {top}
VBS bs 0 {low}
XBT1 bt 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBT2 bt 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS1 bs 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS2 bs 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two fingers of 1/0.2
VCT ct 0 {top}
VCS cs 0 {low}
XCT1 ct 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT2 ct 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1 cs 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2 cs 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stacked pair, each of two fingers of 1/0.18, middle floating
VDT dt 0 {top}
VDS ds 0 {low}
XDT1 dt 0 dtm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT2 dtm 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS1 ds 0 dsm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS2 dsm 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* thick oxide, 10/0.5
VET et 0 {top}
VES es 0 {low}
XET et 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XES es 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* on resistance with the gate at VDD and 1 mV across
VGATE gate 0 {vdd}
VAR ar 0 1m
XAR1 ar gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAR2 ar gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBR br 0 1m
XBR1 br gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBR2 br gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCR cr 0 1m
XCR1 cr gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR2 cr gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VDR dr 0 1m
XDR1 dr gate drm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR2 drm gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
VER er 0 1m
XER er gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.options gmin=1e-15 abstol=1e-18

.control
set num_threads=1
op

* print leakage in fA and on resistance in ohm for each candidate
let candidate_a_top_fa = -i(vat)*1e15
let candidate_a_step_fa = -i(vas)*1e15
let candidate_a_ron_ohm = -1m/i(var)
print candidate_a_top_fa candidate_a_step_fa candidate_a_ron_ohm
let candidate_b_top_fa = -i(vbt)*1e15
let candidate_b_step_fa = -i(vbs)*1e15
let candidate_b_ron_ohm = -1m/i(vbr)
print candidate_b_top_fa candidate_b_step_fa candidate_b_ron_ohm
let candidate_c_top_fa = -i(vct)*1e15
let candidate_c_step_fa = -i(vcs)*1e15
let candidate_c_ron_ohm = -1m/i(vcr)
print candidate_c_top_fa candidate_c_step_fa candidate_c_ron_ohm
let candidate_d_top_fa = -i(vdt)*1e15
let candidate_d_step_fa = -i(vds)*1e15
let candidate_d_ron_ohm = -1m/i(vdr)
print candidate_d_top_fa candidate_d_step_fa candidate_d_ron_ohm
let candidate_e_top_fa = -i(vet)*1e15
let candidate_e_step_fa = -i(ves)*1e15
let candidate_e_ron_ohm = -1m/i(ver)
print candidate_e_top_fa candidate_e_step_fa candidate_e_ron_ohm
.endc
.end
