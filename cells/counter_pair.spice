* Two channels side by side
.subckt counter_pair VDD VSS IBIAS_A SPAD_A WE_A DONE1_A HOLD1_A HOLD2_A IBIAS_B SPAD_B WE_B DONE1_B HOLD1_B HOLD2_B CLEAR RANGE VREF1L VREF1H VREF2L VREF2H
XA VDD VSS IBIAS_A SPAD_A CLEAR RANGE VREF1L VREF1H VREF2L VREF2H WE_A DONE1_A HOLD1_A HOLD2_A counter
XB VDD VSS IBIAS_B SPAD_B CLEAR RANGE VREF1L VREF1H VREF2L VREF2H WE_B DONE1_B HOLD1_B HOLD2_B counter
.ends counter_pair
