* Open-loop comparator
.subckt comparator VDD VSS VBP VBN INP INM OUT

* input stage
* The pair's well sits at VDD. Body effect then raises its VSG most when HOLD is low, which
* keeps the pair out of triode there, so the hold node sees the same input load at every
* temperature.
XMT S VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 times the mirror aspect, about 12 uA, low VSDsat for input at 0.65 V
XM1 A INM S VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt for input up to 0.65 V at ss_cold
XM2 X INP S VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ area 32 um2 for 2.7 mV pair sigma, weak inversion for gm
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ diode loads keep the input load independent of the threshold, lvt for input at 0.26 V
XM4 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area 16 um2 keeps its share of the offset near 1 mV

* current-mirror gain stage
XM5 B X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one to one with XM4, no gain lost in the ratio
XM6 B B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ regular Vt for mismatch, small gate so node B recovers in a few ns
XM7 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XM5
XM8 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XM6

* output stage, switches with node Y near node B for a balanced mirror
XM9 Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate on node Y, current density near XM6's so Y switches near B
XM10 Z VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA pull-down, half the VBN diode

* logic level
XM11 ZB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XM12 ZB Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XM13 OUT ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XM14 OUT ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
.ends comparator
