// Counter model testbench
`timescale 1ns / 1ps

module counter_tb;
  logic spad = 1'b0, clear = 1'b1, range_select = 1'b0;
  real vref1l = 0.2625, vref1h = 0.5625, vref2l = 0.2875, vref2h = 0.5875;
  logic we, done1;
  real hold1, hold2;
  integer failures = 0;

  localparam real STEP = 0.025;
  localparam real PARKED = 11.5;
  localparam real VREF1_LOW = 0.2625, VREF2_LOW = 0.2875;
  localparam real STEP_LIMIT = 60.0;  // WE after a VREF2L step, as on transistors (ns)
  localparam real HELD_LOW = 2000.0;  // WE held low after a step above the held level (ns)
  localparam real VREF_TAU = 5.0;     // VREF source's 5 kohm and 1 pF (ns)

  counter dut (
      .spad(spad), .clear(clear), .range_select(range_select), .vref1l(vref1l), .vref1h(vref1h),
      .vref2l(vref2l), .vref2h(vref2h), .we(we), .done1(done1), .hold1(hold1), .hold2(hold2)
  );

  // Fail on an output that is unknown or a level that is not a number
  task automatic check_known(input string when);
    if ($isunknown(we) || $isunknown(done1) || hold1 != hold1 || hold2 != hold2) begin
      $display("FAIL %s: unknown output, WE %b, DONE1 %b, HOLD1 %g, HOLD2 %g", when, we, done1, hold1, hold2);
      failures = failures + 1;
    end else
      $display("pass %s: WE %b, DONE1 %b, HOLD1 %.2f mV, HOLD2 %.2f mV", when, we, done1, 1e3 * hold1, 1e3 * hold2);
  endtask

  // Clear, then count SPAD pulses of 10 ns until WE rises
  task automatic frame(input logic high, input real period, input integer expected);
    integer supplied, count;
    range_select = high;
    clear = 1'b1;
    #10;
    clear = 1'b0;
    #50;
    check_known($sformatf("after CLEAR, RANGE %b", high));
    if (we !== 1'b0 || done1 !== 1'b0) begin
      $display("FAIL: WE %b and DONE1 %b after CLEAR", we, done1);
      failures = failures + 1;
    end
    count = 0;
    for (supplied = 0; supplied < expected * 115 / 100 && we !== 1'b1; supplied = supplied + 1) begin
      spad = 1'b1;
      count = count + 1;
      #10;
      spad = 1'b0;
      #(period - 10);
    end
    if (we !== 1'b1) begin
      $display("FAIL: no WE after %0d pulses at %.0f ns, RANGE %b", count, period, high);
      failures = failures + 1;
    end else if (count != expected) begin
      $display("FAIL: count %0d at %.0f ns, RANGE %b, expected %0d", count, period, high, expected);
      failures = failures + 1;
    end else
      $display("pass: count %0d at %.0f ns, RANGE %b", count, period, high);
  endtask

  // Fill stage two with steps SPAD pulses, each steered, VREF1L held below V0 after CLRI releases
  task automatic fill_stage2(input integer steps);
    integer pulse;
    range_select = 1'b0;
    vref1l = VREF1_LOW;
    vref2l = PARKED * STEP;
    clear = 1'b1;
    #10;
    clear = 1'b0;
    #50;
    vref1l = -0.05;
    #50;
    for (pulse = 0; pulse < steps; pulse = pulse + 1) begin
      spad = 1'b1;
      #10;
      spad = 1'b0;
      #40;
    end
    #100;
    if (hold2 < (steps - 0.25) * STEP || hold2 > (steps + 0.25) * STEP || we !== 1'b0) begin
      $display("FAIL: fill of %0d steps left HOLD2 at %.2f mV, WE %b", steps, 1e3 * hold2, we);
      failures = failures + 1;
    end else
      $display("pass: fill of %0d steps, HOLD2 %.2f mV (%.3f steps)", steps, 1e3 * hold2, hold2 / STEP);
  endtask

  // Move VREF2L to a level as its source's 5 kohm and 1 pF would, in 0.5 ns steps
  task automatic settle_vref2(input real level);
    real start;
    integer index;
    start = vref2l;
    for (index = 1; index <= 10 * VREF_TAU; index = index + 1) begin
      #0.5;
      vref2l = level + (start - level) * $exp(-0.5 * index / VREF_TAU);
    end
    vref2l = level;
  endtask

  // Step VREF2L's source from the parked level with no pulse; WE must rise within limit, or stay low for it
  task automatic step_vref2(input real steps, input logic rises, input real limit);
    realtime stepped;
    stepped = $realtime;
    fork
      settle_vref2(steps * STEP);
    join_none
    fork
      wait (we === 1'b1);
      #(limit);
    join_any
    disable fork;
    if (rises && we !== 1'b1) begin
      $display("FAIL: no WE within %.0f ns of VREF2L at %.1f steps, HOLD2 %.2f mV", limit, steps, 1e3 * hold2);
      failures = failures + 1;
    end else if (!rises && we !== 1'b0) begin
      $display("FAIL: WE %b within %.0f ns of VREF2L at %.1f steps, HOLD2 %.2f mV", we, limit, steps, 1e3 * hold2);
      failures = failures + 1;
    end else if (rises)
      $display("pass: WE %.2f ns after VREF2L at %.1f steps, no pulse", $realtime - stepped, steps);
    else
      $display("pass: WE low for %.0f ns with VREF2L at %.1f steps", limit, steps);
    #100;
    check_known($sformatf("VREF2L at %.1f steps", steps));
  endtask

  // Low-range frame with VREF2L lowered to second steps after pulses, then no more pulses
  task automatic lowered_frame(input integer pulses, input real second, input integer expected);
    integer count;
    vref1l = VREF1_LOW;
    vref2l = VREF2_LOW;
    clear = 1'b1;
    #10;
    clear = 1'b0;
    #50;
    for (count = 0; count < pulses && we !== 1'b1; count = count + 1) begin
      spad = 1'b1;
      #10;
      spad = 1'b0;
      #190;
    end
    vref2l = second * STEP;
    #(STEP_LIMIT);
    if (we !== 1'b1 || count != expected) begin
      $display("FAIL: WE %b with VREF2L lowered to %.1f steps after %0d pulses, expected WE at %0d", we, second, count, expected);
      failures = failures + 1;
    end else
      $display("pass: WE at %0d pulses with VREF2L lowered to %.1f steps, no pulse after it", count, second);
    check_known($sformatf("VREF2L lowered to %.1f steps", second));
  endtask

  initial begin
    // reset from power-up
    #100;
    check_known("CLEAR at power-up");
    clear = 1'b0;
    #100;
    check_known("CLEAR released");

    frame(1'b0, 200, 144);
    frame(1'b0, 50, 144);
    frame(1'b1, 200, 576);
    frame(1'b1, 50, 576);

    // a CLEAR right after WE starts a clean frame
    frame(1'b0, 200, 144);

    // stepped thresholds, with stage two holding 6 steps
    fill_stage2(6);
    step_vref2(6.5, 1'b0, HELD_LOW);
    settle_vref2(PARKED * STEP);
    #100;
    step_vref2(5.5, 1'b1, STEP_LIMIT);

    // thresholds set before CLEAR count (n1 + 1) x n2
    vref1l = 5.5 * STEP;
    vref2l = 5.5 * STEP;
    frame(1'b0, 200, 42);
    vref1l = 4.5 * STEP;
    frame(1'b0, 200, 36);
    vref1l = 0.5 * STEP;
    vref2l = 1.5 * STEP;
    frame(1'b0, 200, 4);

    // VREF2L lowered mid-frame adds what stage one holds: 12 x 8 + 4
    lowered_frame(100, 7.5, 100);
    lowered_frame(96, 7.5, 96);
    vref1l = VREF1_LOW;
    vref2l = VREF2_LOW;
    frame(1'b0, 200, 144);

    if (failures != 0) begin
      $display("counter_tb: %0d failures", failures);
      $fatal(1);
    end
    $display("counter_tb: all checks passed");
    $finish;
  end
endmodule
