* Copy of stage one's STEER gate
.subckt steer_gate IN OUT VDD VSS
XMT1P STN IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage one's STEER NAND
XMT2P STN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Done input tied high
XMT1N STN IN TA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, doubled
XMT2N TA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Done input tied high
XMT3P OUT STN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stage one's STEER driver
XMT3N OUT STN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage one's STEER driver
CWS STN VSS 1f
.ends steer_gate

* Copy of stage one's SPAD buffer in front of its STEER gate
.subckt spad_steer_gate IN OUT VDD VSS
XMB1P SPN IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage one's SPAD buffer
XMB1N SPN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ stage one's SPAD buffer
XMB2P SPI SPN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stage one's SPAD buffer
XMB2N SPI SPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stage one's SPAD buffer
* the other gates that SPI drives in stage one, as inverters of the same gate area
XLDP LD SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ delayed copy's inverter
XLDN LD SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ delayed copy's inverter
XLOP LO SPI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ latch-open NOR input
XLON LO SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ latch-open NOR input
XLSP LS SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ PULSE1 NAND input
XLSN LS SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ PULSE1 NAND input
XLUP LU SPI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset NAND input
XLUN LU SPI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset NAND input
CWN SPN VSS 3.4f  $ stage one's extracted SPN
CWI SPI VSS 14.1f  $ stage one's extracted SPI
XGATE SPI OUT VDD VSS steer_gate
.ends spad_steer_gate
