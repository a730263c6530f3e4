// Hold node and comparator
`timescale 1ns / 1ps

module hold_comparator #(
    parameter real V0 = 0.0,                  // reset level (V)
    parameter real C_HOLD = 2.0e-12,          // hold node at 0 V (F)
    parameter real C_SLOPE = 0.0,             // (F/V)
    parameter real I_SWITCH = 5.0e-6,         // switch current into HOLD at 0 V (A)
    parameter real I_SLOPE = 0.0,             // (A/V)
    parameter real T_LOST = 0.0,              // pulse time lost at the switching edges (s)
    parameter real I_LEAK = 0.0,              // net current out of HOLD at 0 V (A)
    parameter real LEAK_SLOPE = 0.0,          // (A/V)
    parameter real OFFSET_LOW = 0.0,          // comparator offset at the low thresholds (V)
    parameter real OFFSET_HIGH = 0.0,         // and at the high thresholds (V)
    parameter real DECISION_BASE_LOW = 0.0,   // decision time, t = base + scale * sqrt(1 mV / overdrive) (s)
    parameter real DECISION_SCALE_LOW = 45e-9,
    parameter real DECISION_BASE_HIGH = 0.0,
    parameter real DECISION_SCALE_HIGH = 45e-9,
    parameter real T_RECOVER = 5e-9           // output fall after a reset (s)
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
  integer decision = 0;  // number of the decision in flight; a newer one cancels it

  function automatic real switch_current(input real level);
    return I_SWITCH + I_SLOPE * level;
  endfunction

  function automatic real capacitance(input real level);
    return C_HOLD + C_SLOPE * level;
  endfunction

  function automatic real leakage(input real level);
    return I_LEAK + LEAK_SLOPE * level;
  endfunction

  function automatic real threshold();
    return vref + (high_range ? OFFSET_HIGH : OFFSET_LOW);
  endfunction

  // Decision time in ns from the threshold crossing, for the overdrive at the end of the ramp
  function automatic real decision_time(input real overdrive);
    real base, scale;
    base = high_range ? DECISION_BASE_HIGH : DECISION_BASE_LOW;
    scale = high_range ? DECISION_SCALE_HIGH : DECISION_SCALE_LOW;
    return 1e9 * (base + scale * $sqrt(1e-3 / overdrive));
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

  // Droop by the leakage since the last update
  task automatic droop();
    held = held - leakage(held) * ($realtime - since) * 1e-9 / capacitance(held);
    since = $realtime;
  endtask

  // Compare after the level moved, crossing at the given time on the last ramp
  task automatic compare(input realtime crossing);
    if (heading !== 1'b1 && held > threshold())
      decide(1'b1, crossing + decision_time(held - threshold()) > $realtime
                   ? crossing + decision_time(held - threshold()) - $realtime : 0.0);
    else if (heading !== 1'b0 && held <= threshold())
      decide(1'b0, 1e9 * T_RECOVER);
  endtask

  wire feeding = charge === 1'b1 && reset !== 1'b1;

  initial begin
    held = 0.0;
    since = 0.0;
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

  // A threshold that moves is met at once, with the decision time of its overdrive
  always @(vref, high_range) begin
    if (reset !== 1'b1) begin
      droop();
      compare($realtime);
    end
  end

  always @(held) hold = held;
endmodule
