* Steered current source
.subckt current_switch VDD VSS VBP VBPC CHARGE CHARGE_B HOLD

* mirror output
XMM D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the reference, area for 0.7 % sigma

* steering pair
XMSH SH CHARGE_B D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, lvt for 0.3 V of overdrive at ss_cold
XMSD SD CHARGE D VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMSH

* cascodes
XMCH HOLD VBPC SH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate, so little charge on SH trails into HOLD after a pulse
XMCD VSS VBPC SD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches XMCH

* wire loads
CWD D VSS 5f
CWSH SH VSS 2f
CWSD SD VSS 2f
.ends current_switch
