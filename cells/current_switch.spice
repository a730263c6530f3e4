* Steered current source
.subckt current_switch VDD VSS VBP VBPC CHARGE CHARGE_B HOLD

* mirror output
XMM D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ same as the reference, 288 um2 for 0.5 % mirror sigma, W/L 2 for headroom

* steering pair
XMSH SH CHARGE_B D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, lvt for 0.3 V of overdrive at ss_cold
XMSD SD CHARGE D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMSH

* cascodes
XMCH HOLD VBPC SH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area 2 um2, so its Vt offset from XMCD moves D little between the states
XMCD VSS VBPC SD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMCH
.ends current_switch
