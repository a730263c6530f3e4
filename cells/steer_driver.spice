* Steering driver
.subckt steer_driver VDD VSS PULSE CLRIB ENABLE CHARGE CHARGEB

* NAND3, the pulse input next to the output so its edges match in both stages
XMH1P DN PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH2P DN CLRIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH5P DN ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum NAND
XMH1N DN PULSE HA VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMH2N HA CLRIB HB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled
XMH5N HB ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ three in series, tripled

* switch gate drivers
XMH3P CHARGE DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic, one switch gate
XMH3N CHARGE DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMH4P CHARGEB CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum logic, one switch gate
XMH4N CHARGEB CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
.ends steer_driver
