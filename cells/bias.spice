* Bias generator
.subckt bias VDD VSS IBIAS VBP VBPC VBN

* reference leg
XMREF DREF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ copy of the stage main device, 288 um2 for 0.5 % mirror sigma
XMSWR SREF VSS DREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ replica of the on steering switch
XMCR IBIAS VBPC SREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica cascode, same VSD on XMREF as in the stages
XRBP IBIAS VBP sky130_fd_pr__res_generic_po w=0.5 l=2  $ strap from the pin to the gate line, 200 ohm

* NMOS bias
XMPN DN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA into the NMOS diode
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L keeps VDS of the sinks out of the mirror
XRDN DN VBN sky130_fd_pr__res_generic_po w=0.5 l=2  $ same strap as the reference, keeps the layouts alike

* cascode bias
XMNC DC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA, half of XMND
XMPC DC DC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode sets VBPC a cascode VSG plus the main device's VSD below VDD
XRPC DC VBPC sky130_fd_pr__res_generic_po w=0.5 l=2  $ same strap as the reference, keeps the layouts alike

* decoupling
XCBP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 1.7 pF, holds VBP against switch feedthrough
XCBC VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.9 pF
XCBN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.9 pF
.ends bias
