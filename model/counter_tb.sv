// Counter model testbench
`timescale 1ns / 1ps

module counter_tb;
  logic spad = 1'b0, clear = 1'b1, range_select = 1'b0;
  real vref1l = 0.2625, vref1h = 0.5625, vref2l = 0.2875, vref2h = 0.5875;
  logic we, done1;
  real hold1, hold2;
  integer failures = 0;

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

    if (failures != 0) begin
      $display("counter_tb: %0d failures", failures);
      $fatal(1);
    end
    $display("counter_tb: all checks passed");
    $finish;
  end
endmodule
