// Counter stage one
`timescale 1ns / 1ps

module stage1 #(
    parameter real V0 = counter_parameters::STAGE1_V0,
    parameter real C_HOLD = counter_parameters::STAGE1_C_HOLD,
    parameter real C_SLOPE = counter_parameters::STAGE1_C_SLOPE,
    parameter real I_SWITCH = counter_parameters::STAGE1_I_SWITCH,
    parameter real I_SLOPE = counter_parameters::STAGE1_I_SLOPE,
    parameter real T_LOST = counter_parameters::STAGE1_T_LOST,
    parameter real LEAK_0 = counter_parameters::STAGE1_LEAK_0,
    parameter real LEAK_1 = counter_parameters::STAGE1_LEAK_1,
    parameter real LEAK_2 = counter_parameters::STAGE1_LEAK_2,
    parameter real LEAK_3 = counter_parameters::STAGE1_LEAK_3,
    parameter real OFFSET_LOW = counter_parameters::STAGE1_OFFSET_LOW,
    parameter real OFFSET_HIGH = counter_parameters::STAGE1_OFFSET_HIGH,
    parameter real DECISION_LOW_0MV5 = counter_parameters::STAGE1_DECISION_LOW_0MV5,
    parameter real DECISION_LOW_1MV25 = counter_parameters::STAGE1_DECISION_LOW_1MV25,
    parameter real DECISION_LOW_5MV = counter_parameters::STAGE1_DECISION_LOW_5MV,
    parameter real DECISION_LOW_20MV = counter_parameters::STAGE1_DECISION_LOW_20MV,
    parameter real DECISION_HIGH_0MV5 = counter_parameters::STAGE1_DECISION_HIGH_0MV5,
    parameter real DECISION_HIGH_1MV25 = counter_parameters::STAGE1_DECISION_HIGH_1MV25,
    parameter real DECISION_HIGH_5MV = counter_parameters::STAGE1_DECISION_HIGH_5MV,
    parameter real DECISION_HIGH_20MV = counter_parameters::STAGE1_DECISION_HIGH_20MV,
    parameter real T_RECOVER = counter_parameters::STAGE1_T_RECOVER,
    parameter real T_LAG = counter_parameters::STAGE1_T_LAG,
    parameter real T_CLOSE = counter_parameters::STAGE1_T_CLOSE,        // SPAD rise to Done latch closed (s)
    parameter real T_OPEN = counter_parameters::STAGE1_T_OPEN,          // SPAD fall to Done latch open (s)
    parameter real T_SET = counter_parameters::STAGE1_T_SET,            // comparator or latch to Done (s)
    parameter real T_STEER = counter_parameters::STAGE1_T_STEER,        // SPAD to STEER (s)
    parameter real T_RELEASE = counter_parameters::STAGE1_T_RELEASE,    // steered pulse's fall to reset switch off (s)
    parameter real T_CLRI_SET = counter_parameters::STAGE1_T_CLRI_SET,  // CLEAR rise to CLRI (s)
    parameter real T_CLRI = counter_parameters::STAGE1_T_CLRI           // CLEAR fall, both comparators low, to CLRI released (s)
) (
    input  logic spad,
    input  logic clear,
    input  logic range_select,
    input  real  vrefl,
    input  real  vrefh,
    input  logic comp2,
    output logic steer,
    output logic clri,
    output logic done,
    output real  hold
);
  logic high_range;      // RANGE as latched during CLRI
  logic clri_state;
  logic latch_open;      // Done latch transparent
  logic latch_state;
  logic reset;           // reset switch on
  logic cmp;

  // RANGE latch and threshold mux
  always_latch if (clri === 1'b1) high_range = range_select;
  wire real vref = high_range === 1'b1 ? vrefh : vrefl;

  // internal clear, released once CLEAR is low and both comparators read low
  always_latch
    if (clear === 1'b1) clri_state = 1'b1;
    else if (clear === 1'b0 && cmp === 1'b0 && comp2 === 1'b0) clri_state = 1'b0;
  assign #(1e9 * T_CLRI_SET, 1e9 * T_CLRI) clri = clri_state;

  // Done latch, transparent while SPAD is low
  assign #(1e9 * T_OPEN, 1e9 * T_CLOSE) latch_open = ~spad;
  always_latch
    if (clri === 1'b1) latch_state = 1'b0;
    else if (latch_open === 1'b1) latch_state = cmp;
  assign #(1e9 * T_SET) done = latch_state;

  // steering: a pulse charges stage one while Done is low and goes to stage two while it is high
  wire charge = spad & ~done & ~clri;
  assign #(1e9 * T_STEER) steer = spad & done;

  // reset during CLRI and the steered pulse, released after the pulse
  assign #(0, 1e9 * T_RELEASE) reset = (spad & done) | clri;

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
      .charge(charge), .reset(reset), .high_range(high_range), .vref(vref), .cmp(cmp), .hold(hold)
  );
endmodule
