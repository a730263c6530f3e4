* Counter stage two
.subckt stage2 VDD VSS VBP VBPC VBN STEER CLRI RANGE VREFL VREFH COMP WE HOLD

* internal clear, local complement
XMK1P CLRIB CLRI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMK1N CLRIB CLRI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* RANGE latch, open only during the internal clear
XMG1P RGN RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMG1N RGN RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMG2N RGN CLRI RL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum pass gate
XMG2P RGN CLRIB RL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum pass gate
XMG3P RSEL RL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMG3N RSEL RL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMG4P RSELB RSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMG4N RSELB RSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMG5N RSELB CLRIB RL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper pass gate
XMG5P RSELB CLRI RL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper pass gate

* threshold mux
XMXHN VREFH RSEL VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes 0.6 V, static load only
XMXHP VREFH RSELB VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same mux as stage one's
XMXLN VREFL RSELB VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the high side
XMXLP VREFL RSEL VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the high side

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

* steering driver, the same design and load as stage one's
* WE blocks further steps, so the comparator is never driven far past its threshold.
XMH1P DN STEER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH2P DN CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH5P DN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH1N DN STEER HA VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled, pulse input next to the output
XMH2N HA CLRIB HB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMH5N HB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMH3P CHARGE DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic, one switch gate
XMH3N CHARGE DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMH4P CHARGEB CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic, one switch gate
XMH4N CHARGEB CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XSW VDD VSS VBP VBPC CHARGE CHARGEB HOLD current_switch

* reset during CLRI, through the same gates as stage one's
XMV1P RS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ tied off, keeps stage one's NAND and its edge
XMV2P RS CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMV1N RS VDD VA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMV2N VA CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMW1P RSN RS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMW1N RSN RS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMW2P RSG RSN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum, same edge as stage one's
XMW2N RSG RSN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMRS HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same switch as stage one's, same V0 and leakage

* hold capacitor, HOLD on the top plate
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2  $ same as stage one's

* wire loads, stage one's estimate on HOLD so both steps agree
CWH HOLD VSS 20f
CWR VREF VSS 10f
CWM COMP VSS 15f
CWW WE VSS 5f
* logic wire loads, 1 fF a net
CWCLRIB CLRIB VSS 1f
CWRGN RGN VSS 1f
CWRL1 RL1 VSS 1f
CWRSEL RSEL VSS 1f
CWRSELB RSELB VSS 1f
CWSETN SETN VSS 1f
CWAA AA VSS 1f
CWWQ WQ VSS 1f
CWLA LA VSS 1f
CWWQB WQB VSS 1f
CWLB LB VSS 1f
CWWEN WEN VSS 1f
CWDN DN VSS 1f
CWHA HA VSS 1f
CWHB HB VSS 1f
CWCHARGE CHARGE VSS 1f
CWCHARGEB CHARGEB VSS 1f
CWRS RS VSS 1f
CWVA VA VSS 1f
CWRSN RSN VSS 1f
CWRSG RSG VSS 1f
.ends stage2
