* The cells of bench cmdprobe
* bias
.subckt bias VDD VSS IBIAS VBP VBPC VBN
XM1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
R1 IBIAS VBP 1
R2 VBPC VSS 1e6
R3 VBN VSS 1e6
.ends bias
