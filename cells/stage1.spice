* Counter stage one
.subckt stage1 VDD VSS VBP VBPC VBN SPAD CLEAR RANGE VREFL VREFH COMP2 STEER CLRI DONE HOLD

* SPAD input buffer
XMB1P SPN SPAD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic, light load on the SPAD pin
XMB1N SPN SPAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMB2P SPI SPN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ double, drives five gates
XMB2N SPI SPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ double

* delayed copy of SPAD for the latch
XMD1P SD1 SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMD1N SD1 SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMD2P SPD SD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMD2N SPD SD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* latch open while SPAD and its delayed copy are both low
XMO1P OX SPI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMO2P LO SPD OX VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMO1N LO SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMO2N LO SPD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* CLEAR input buffer
XMC1P CLN CLEAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMC1N CLN CLEAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMC2P CLI CLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMC2N CLI CLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* internal clear, released once both comparators read low
XMR1P RA CLI VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ three in series, tripled
XMR2P RB CMP RA VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ three in series, tripled
XMR3P RST COMP2 RB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62  $ three in series, tripled
XMR1N RST CLI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMR2N RST CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMR3N RST COMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMQ1P QA RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMQ2P CQ QB QA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMQ1N CQ RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMQ2N CQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMQ3P QC CLI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMQ4P QB CQ QC VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, doubled
XMQ3N QB CLI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMQ4N QB CQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMK1P CLRIB CQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMK1N CLRIB CQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMK2P CLRI CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30  $ four times, drives both stages
XMK2N CLRI CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ four times

* RANGE latch and threshold mux
XRANGE VDD VSS RANGE CLRI CLRIB VREFL VREFH VREF range_select

* comparator
XCMP VDD VSS VBP VBN HOLD VREF CMP comparator
XMCI1P CMPN CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMCI1N CMPN CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* Done latch, transparent while SPAD is low, cleared by CLRI
XMA1P SETN CMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMA2P SETN LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMA3P SETN CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMA1N SETN CMP AA VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMA2N AA LO AB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMA3N AB CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMB3P RSTN CMPN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMB4P RSTN LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XMB3N RSTN CMPN BA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMB4N BA LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML1P DQ SETN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML2P DQ DQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML1N DQ SETN LA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML2N LA DQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XML3P DQB RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML4P DQB DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML5P DQB CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ parallel pull-up, minimum
XML3N DQB RSTN LB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XML4N LB DQ LC VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XML5N LC CLRIB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled

* Done buffers
XMN1P DONEB DQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMN1N DONEB DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMN2P DONE DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic
XMN2N DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic

* steering gates, one pulse for each stage
XMS1P P1N SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as the STEER NAND
XMS2P P1N DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as the STEER NAND
XMS1N P1N SPI SA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMS2N SA DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMS3P PULSE1 P1N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ same as the STEER driver
XMS3N PULSE1 P1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same as the STEER driver
XMT1P STN SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as the PULSE1 NAND
XMT2P STN DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ same gate as the PULSE1 NAND
XMT1N STN SPI TA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMT2N TA DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMT3P STEER STN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ double, drives the wire to stage two
XMT3N STEER STN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ double

* steering driver, the same cell and load as stage two's, third input tied high
XSTEER VDD VSS PULSE1 CLRIB VDD CHARGE CHARGEB steer_driver
XSW VDD VSS VBP VBPC CHARGE CHARGEB HOLD current_switch

* reset, during CLRI and the steered pulse
XMU1P UN SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ own NAND keeps the STEER load equal to PULSE1's
XMU2P UN DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMU1N UN SPI UA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMU2N UA DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XRESET VDD VSS UN CLRIB RSG reset_driver
* Two fingers of 1 um: that model bin leaks about a quarter of the 2 um bin's current per um
* at 37 C and half at ff_hot, for 480 ohm at ss_cold, which settles 0.6 V to 0.5 mV in 7 ns.
XMRS1 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L=0.18 is the bin with the least off current
XMRS2 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second finger, shares the HOLD column

* hold capacitor, HOLD on the top plate
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2  $ 1.95 pF, the whole hold node 2.0 pF with the comparator and wires
.ends stage1
