// Counter stage two
`timescale 1ns / 1ps

module stage2 #(
    parameter real V0 = counter_parameters::STAGE2_V0,
    parameter real C_HOLD = counter_parameters::STAGE2_C_HOLD,
    parameter real C_SLOPE = counter_parameters::STAGE2_C_SLOPE,
    parameter real I_SWITCH = counter_parameters::STAGE2_I_SWITCH,
    parameter real I_SLOPE = counter_parameters::STAGE2_I_SLOPE,
    parameter real T_LOST = counter_parameters::STAGE2_T_LOST,
    parameter real LEAK_0 = counter_parameters::STAGE2_LEAK_0,
    parameter real LEAK_1 = counter_parameters::STAGE2_LEAK_1,
    parameter real LEAK_2 = counter_parameters::STAGE2_LEAK_2,
    parameter real LEAK_3 = counter_parameters::STAGE2_LEAK_3,
    parameter real OFFSET_LOW = counter_parameters::STAGE2_OFFSET_LOW,
    parameter real OFFSET_HIGH = counter_parameters::STAGE2_OFFSET_HIGH,
    parameter real DECISION_LOW_0MV5 = counter_parameters::STAGE2_DECISION_LOW_0MV5,
    parameter real DECISION_LOW_1MV25 = counter_parameters::STAGE2_DECISION_LOW_1MV25,
    parameter real DECISION_LOW_5MV = counter_parameters::STAGE2_DECISION_LOW_5MV,
    parameter real DECISION_LOW_20MV = counter_parameters::STAGE2_DECISION_LOW_20MV,
    parameter real DECISION_HIGH_0MV5 = counter_parameters::STAGE2_DECISION_HIGH_0MV5,
    parameter real DECISION_HIGH_1MV25 = counter_parameters::STAGE2_DECISION_HIGH_1MV25,
    parameter real DECISION_HIGH_5MV = counter_parameters::STAGE2_DECISION_HIGH_5MV,
    parameter real DECISION_HIGH_20MV = counter_parameters::STAGE2_DECISION_HIGH_20MV,
    parameter real T_RECOVER = counter_parameters::STAGE2_T_RECOVER,
    parameter real T_LAG = counter_parameters::STAGE2_T_LAG,
    parameter real T_WE = counter_parameters::STAGE2_T_WE  // comparator to WE (s)
) (
    input  logic steer,
    input  logic clri,
    input  logic range_select,
    input  real  vrefl,
    input  real  vrefh,
    output logic comp,
    output logic we,
    output real  hold
);
  logic high_range;
  logic we_state;

  // RANGE latch and threshold mux
  always_latch if (clri === 1'b1) high_range = range_select;
  wire real vref = high_range === 1'b1 ? vrefh : vrefl;

  // WE latch, set by the comparator and cleared by CLRI
  always_latch
    if (clri === 1'b1) we_state = 1'b0;
    else if (comp === 1'b1) we_state = 1'b1;
  assign #(1e9 * T_WE) we = we_state;

  // WE stops further steps
  wire charge = steer & ~we & ~clri;

  hold_comparator #(
      .V0(V0), .C_HOLD(C_HOLD), .C_SLOPE(C_SLOPE), .I_SWITCH(I_SWITCH), .I_SLOPE(I_SLOPE),
      .T_LOST(T_LOST), .LEAK_0(LEAK_0), .LEAK_1(LEAK_1), .LEAK_2(LEAK_2), .LEAK_3(LEAK_3),
      .OFFSET_LOW(OFFSET_LOW), .OFFSET_HIGH(OFFSET_HIGH),
      .DECISION_LOW_0MV5(DECISION_LOW_0MV5), .DECISION_LOW_1MV25(DECISION_LOW_1MV25),
      .DECISION_LOW_5MV(DECISION_LOW_5MV), .DECISION_LOW_20MV(DECISION_LOW_20MV),
      .DECISION_HIGH_0MV5(DECISION_HIGH_0MV5), .DECISION_HIGH_1MV25(DECISION_HIGH_1MV25),
      .DECISION_HIGH_5MV(DECISION_HIGH_5MV), .DECISION_HIGH_20MV(DECISION_HIGH_20MV),
      .T_RECOVER(T_RECOVER), .T_LAG(T_LAG)
  ) hold_node (
      .charge(charge), .reset(clri), .high_range(high_range), .vref(vref), .cmp(comp), .hold(hold)
  );
endmodule
