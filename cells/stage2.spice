* Counter stage two
.subckt stage2 VDD VSS VBP VBPC VBN STEER CLRI RANGE VREFL VREFH COMP WE HOLD

* internal clear, local complement
XMK1P CLRIB CLRI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMK1N CLRIB CLRI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* RANGE latch and threshold mux
XRANGE VDD VSS RANGE CLRI CLRIB VREFL VREFH VREF range_select

* comparator
XCMP VDD VSS VBP VBN HOLD VREF COMP comparator

* WE latch, set by the comparator, cleared by CLRI
XMA1P SETN COMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMA2P SETN CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMA1N SETN COMP AA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMA2N AA CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML1P WQ SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML2P WQ WQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML1N WQ SETN LA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML2N LA WQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML3P WQB WQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML4P WQB CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML3N WQB WQ LB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML4N LB CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled

* WE driver
XME1P WEN WQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XME1N WEN WQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XME2P WE WEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ triple, 20 fF of SRAM input and wire in under 0.3 ns
XME2N WE WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ triple

* STEER ends at a copy of stage one's PULSE1 gate, so both steering drivers see the same pulse.
* The second input is tied high and keeps the NAND's own load.
XMS1P P2N STEER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as stage one's PULSE1 NAND
XMS2P P2N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as stage one's PULSE1 NAND, held off
XMS1N P2N STEER SA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMS2N SA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled, held on
XMS3P PULSE2 P2N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ same as stage one's PULSE1 driver
XMS3N PULSE2 P2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same as stage one's PULSE1 driver

* steering driver, the same cell and load as stage one's
* WE blocks further steps, so the comparator is never driven far past its threshold.
XSTEER VDD VSS PULSE2 CLRIB WEN CHARGE CHARGEB steer_driver
XSW VDD VSS VBP VBPC CHARGE CHARGEB HOLD current_switch

* reset during CLRI, through the same gates as stage one's
XRESET VDD VSS VDD CLRIB RSG reset_driver
XMRS1 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same switch as stage one's, same V0 and leakage
XMRS2 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger

* hold capacitor, HOLD on the top plate
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2  $ same as stage one's
.ends stage2
