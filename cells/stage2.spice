* Counter stage two
.subckt stage2 VDD VSS VBP VBPC VBN STEER CLRI RANGE VREFL VREFH COMP WE HOLD

* internal clear, local complement
XMK1P CLRIB CLRI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMK1N CLRIB CLRI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* RANGE latch and threshold mux
XRANGE VDD VSS RANGE CLRI CLRIB VREFL VREFH VREF range_select_loaded

* comparator
XCMP VDD VSS VBP VBN HOLD VREF COMP comparator_loaded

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

* steering driver, the same cell and load as stage one's
* WE blocks further steps, so the comparator is never driven far past its threshold.
XSTEER VDD VSS STEER CLRIB WEN CHARGE CHARGEB steer_driver_loaded
XSW VDD VSS VBP VBPC CHARGE CHARGEB HOLD current_switch_loaded

* reset during CLRI, through the same gates as stage one's
XRESET VDD VSS VDD CLRIB RSG reset_driver_loaded
XMRS HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same switch as stage one's, same V0 and leakage

* hold capacitor, HOLD on the top plate
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2  $ same as stage one's

* wire loads
* HOLD, VREF, CHARGE, CHARGEB and RSG carry stage one's extracted loads (signoff extract
* signoff/stage1.toml stage1, read by layout/extracted_loads.py), so both steps agree. STEER
* carries the estimate of the wire from stage one, which equals stage one's extracted PULSE1.
CWH HOLD VSS 11.0f  $ stage one's extracted HOLD, 11.03 fF beyond its devices
CWR VREF VSS 10.2f  $ stage one's extracted VREF, 10.19 fF
CWM COMP VSS 15f
CWCHARGE CHARGE VSS 3.1f  $ stage one's extracted CHARGE, 3.11 fF
CWCHARGEB CHARGEB VSS 2.6f  $ stage one's extracted CHARGEB, 2.59 fF
CWRSG RSG VSS 2.0f  $ stage one's extracted RSG, 1.96 fF
CWT STEER VSS 8f  $ estimate of the wire between the stages; stage one's extracted PULSE1 is 8.01 fF
CWW WE VSS 5f
* logic wire loads, from the twin nets of stage one's extraction (Done latch for the WE latch,
* Done buffer for WEN, stage one's CLRIB for CLRIB)
CWCLRIB CLRIB VSS 30f
CWSETN SETN VSS 5.5f
CWAA AA VSS 0.1f
CWWQ WQ VSS 6.3f
CWLA LA VSS 0.1f
CWWQB WQB VSS 4.4f
CWLB LB VSS 0.1f
CWWEN WEN VSS 4.8f
.ends stage2
