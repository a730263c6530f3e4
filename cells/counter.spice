* Photon counter channel
.subckt counter VDD VSS IBIAS SPAD CLEAR RANGE VREF1L VREF1H VREF2L VREF2H WE DONE1 HOLD1 HOLD2
XBIAS VDD VSS IBIAS VBP VBPC VBN bias
XS1 VDD VSS VBP VBPC VBN SPAD CLEAR RANGE VREF1L VREF1H COMP2 STEER CLRI DONE1 HOLD1 stage1
XS2 VDD VSS VBP VBPC VBN STEER CLRI RANGE VREF2L VREF2H COMP2 WE HOLD2 stage2
.ends counter
