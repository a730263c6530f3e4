// Hold node and comparator
`timescale 1ns / 1ps

module hold_comparator #(
    parameter real V0 = 0.0,                  // reset level (V)
    parameter real C_HOLD = 2.0e-12,          // hold node at 0 V (F)
    parameter real C_SLOPE = 0.0,             // (F/V)
    parameter real I_SWITCH = 5.0e-6,         // switch current into HOLD at 0 V (A)
    parameter real I_SLOPE = 0.0,             // (A/V)
    parameter real T_LOST = 0.0,              // pulse time lost at the switching edges (s)
    // net current out of HOLD at 25, 150, 300 and 575 mV (A), joined by straight lines
    parameter real LEAK_0 = 0.0,
    parameter real LEAK_1 = 0.0,
    parameter real LEAK_2 = 0.0,
    parameter real LEAK_3 = 0.0,
    parameter real OFFSET_LOW = 0.0,          // comparator offset at the low thresholds (V)
    parameter real OFFSET_HIGH = 0.0,         // and at the high thresholds (V)
    // decision time from the threshold crossing at 0.5, 1.25, 5 and 20 mV of overdrive (s)
    parameter real DECISION_LOW_0MV5 = 60e-9,
    parameter real DECISION_LOW_1MV25 = 40e-9,
    parameter real DECISION_LOW_5MV = 21e-9,
    parameter real DECISION_LOW_20MV = 11e-9,
    parameter real DECISION_HIGH_0MV5 = 60e-9,
    parameter real DECISION_HIGH_1MV25 = 40e-9,
    parameter real DECISION_HIGH_5MV = 21e-9,
    parameter real DECISION_HIGH_20MV = 11e-9,
    parameter real T_RECOVER = 5e-9,          // output fall after a reset (s)
    parameter real T_LAG = 0.0                // rise in the stage later than alone (s)
) (
    input  logic charge,       // switch steered into HOLD
    input  logic reset,        // reset switch on
    input  logic high_range,
    input  real  vref,
    output logic cmp,
    output real  hold
);
  real held;             // level at the last update
  realtime since;        // time of the last update (ns)
  real ramp_from;        // level when the switch turned to HOLD
  realtime ramp_start;
  logic heading;         // level that the comparator output is heading to
  realtime crossed;      // threshold crossing of the rise in flight
  integer decision = 0;  // number of the decision in flight; a newer one cancels it

  function automatic real switch_current(input real level);
    return I_SWITCH + I_SLOPE * level;
  endfunction

  function automatic real capacitance(input real level);
    return C_HOLD + C_SLOPE * level;
  endfunction

  // Leakage, piecewise linear between its measured levels, the end pieces extended
  localparam real LEAK_LEVEL_0 = 0.025;
  localparam real LEAK_LEVEL_1 = 0.15;
  localparam real LEAK_LEVEL_2 = 0.3;
  localparam real LEAK_LEVEL_3 = 0.575;

  function automatic integer piece(input real level);
    if (level < LEAK_LEVEL_1) return 0;
    if (level < LEAK_LEVEL_2) return 1;
    return 2;
  endfunction

  function automatic real piece_slope(input integer index);
    case (index)
      0: return (LEAK_1 - LEAK_0) / (LEAK_LEVEL_1 - LEAK_LEVEL_0);
      1: return (LEAK_2 - LEAK_1) / (LEAK_LEVEL_2 - LEAK_LEVEL_1);
      default: return (LEAK_3 - LEAK_2) / (LEAK_LEVEL_3 - LEAK_LEVEL_2);
    endcase
  endfunction

  function automatic real leakage(input real level);
    case (piece(level))
      0: return LEAK_0 + piece_slope(0) * (level - LEAK_LEVEL_0);
      1: return LEAK_1 + piece_slope(1) * (level - LEAK_LEVEL_1);
      default: return LEAK_2 + piece_slope(2) * (level - LEAK_LEVEL_2);
    endcase
  endfunction

  function automatic real threshold();
    return vref + (high_range ? OFFSET_HIGH : OFFSET_LOW);
  endfunction

  // Decision time in ns for the overdrive reached: a power law between the
  // measured points, t = t_a (overdrive / v_a) ** -n, whose end segments extend beyond them
  function automatic real decision_time(input real overdrive);
    real v_a, v_b, t_a, t_b;
    if (overdrive < 1.25e-3) begin
      v_a = 0.5e-3;  v_b = 1.25e-3;
      t_a = high_range ? DECISION_HIGH_0MV5 : DECISION_LOW_0MV5;
      t_b = high_range ? DECISION_HIGH_1MV25 : DECISION_LOW_1MV25;
    end else if (overdrive < 5e-3) begin
      v_a = 1.25e-3; v_b = 5e-3;
      t_a = high_range ? DECISION_HIGH_1MV25 : DECISION_LOW_1MV25;
      t_b = high_range ? DECISION_HIGH_5MV : DECISION_LOW_5MV;
    end else begin
      v_a = 5e-3;    v_b = 20e-3;
      t_a = high_range ? DECISION_HIGH_5MV : DECISION_LOW_5MV;
      t_b = high_range ? DECISION_HIGH_20MV : DECISION_LOW_20MV;
    end
    return 1e9 * t_a * $pow(overdrive / v_a, -$ln(t_a / t_b) / $ln(v_b / v_a));
  endfunction

  // Move the output to level after delay, unless a newer decision came first
  task automatic settle(input logic level, input real delay, input integer number);
    #(delay);
    if (number == decision) cmp = level;
  endtask

  task automatic decide(input logic level, input real delay);
    decision = decision + 1;
    heading = level;
    fork
      settle(level, delay, decision);
    join_none
  endtask

  // Droop by the leakage since the last update, one linear piece at a time. Within a piece the
  // node decays towards the level where that piece's leakage is zero, so a long hold cannot
  // overshoot it; at a piece's edge the rest of the time goes to the next piece.
  task automatic droop();
    real left, slope, rest, bound, ratio, spent, current;
    integer index, pieces;
    left = ($realtime - since) * 1e-9;
    for (pieces = 0; pieces < 6 && left > 0.0; pieces = pieces + 1) begin
      index = piece(held);
      slope = piece_slope(index);
      current = leakage(held);
      if (slope == 0.0 || current == 0.0) begin
        held = held - current * left / capacitance(held);
        left = 0.0;
      end else begin
        // the piece's edge that the level heads for, and the time to reach it
        rest = held - current / slope;
        if (current > 0.0)
          bound = index == 0 ? -1.0e9 : (index == 1 ? LEAK_LEVEL_1 : LEAK_LEVEL_2);
        else
          bound = index == 2 ? 1.0e9 : (index == 1 ? LEAK_LEVEL_2 : LEAK_LEVEL_1);
        ratio = (bound - rest) / (held - rest);
        spent = ratio > 0.0 ? -$ln(ratio) * capacitance(held) / slope : -1.0;
        if (spent > 0.0 && spent < left) begin
          held = bound + (current > 0.0 ? -1.0e-9 : 1.0e-9);
          left = left - spent;
        end else begin
          held = rest + (held - rest) * $exp(-slope * left / capacitance(held));
          left = 0.0;
        end
      end
    end
    since = $realtime;
  endtask

  // Time the rise from its crossing by the overdrive reached
  task automatic rise();
    real at;
    at = crossed + decision_time(held - threshold()) + 1e9 * T_LAG;
    decide(1'b1, at > $realtime ? at - $realtime : 0.0);
  endtask

  // Compare after the level moved, crossing at the given time on the last ramp
  task automatic compare(input realtime crossing);
    if (heading !== 1'b1 && held > threshold()) begin
      crossed = crossing;
      rise();
    end else if (heading !== 1'b0 && held <= threshold())
      decide(1'b0, 1e9 * T_RECOVER);
  endtask

  wire feeding = charge === 1'b1 && reset !== 1'b1;

  initial begin
    held = 0.0;
    since = 0.0;
    crossed = 0.0;
    heading = 1'bx;
    cmp = 1'bx;
  end

  always @(posedge feeding) begin
    droop();
    ramp_from = held;
    ramp_start = $realtime;
  end

  // Add the pulse's charge once the switch turns away; a reset dumps it
  always @(negedge feeding) begin
    realtime crossing;
    real on;
    if (reset !== 1'b1) begin
      on = ($realtime - ramp_start) * 1e-9 - T_LOST;
      held = ramp_from + switch_current(ramp_from) * (on > 0.0 ? on : 0.0) / capacitance(ramp_from);
      since = $realtime;
      crossing = ramp_from >= threshold() || held <= ramp_from ? ramp_start
               : ramp_start + ($realtime - ramp_start) * (threshold() - ramp_from) / (held - ramp_from);
      compare(crossing);
    end
  end

  always @(posedge reset) begin
    held = V0;
    since = $realtime;
    if (heading !== 1'b0) decide(1'b0, 1e9 * T_RECOVER);
  end

  always @(negedge reset) begin
    held = V0;
    since = $realtime;
    compare($realtime);
  end

  // A threshold that moves starts a decision at once, with no pulse. One that moves on while a
  // rise is in flight retimes it from the same crossing, because a threshold that settles
  // through its source's RC first crosses the level with almost no overdrive.
  always @(vref, high_range) begin
    if (reset !== 1'b1) begin
      droop();
      if (heading === 1'b1 && cmp !== 1'b1 && held > threshold()) rise();
      else compare($realtime);
    end
  end

  always @(held) hold = held;
endmodule
