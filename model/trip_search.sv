// Trip search on one stage of the model
`timescale 1ns / 1ps

module trip_search;
  integer stage, pulses, iterations, index, pulse;
  real period, settle, low, high, middle, first_level, last_level;
  logic tripped, seen_trip, seen_hold;

  logic spad = 1'b0, clear = 1'b1, clri = 1'b1, range_select = 1'b0;
  real vref = 0.0;
  real vref_high = 0.7;
  logic steer1, clri1, done, comp, we;
  real hold1, hold2;

  // stage one with stage two's comparator low, and stage two alone on its STEER input
  stage1 s1 (
      .spad(stage == 1 ? spad : 1'b0), .clear(clear), .range_select(range_select), .vrefl(vref), .vrefh(vref_high),
      .comp2(1'b0), .steer(steer1), .clri(clri1), .done(done), .hold(hold1)
  );
  stage2 s2 (
      .steer(stage == 2 ? spad : 1'b0), .clri(clri), .range_select(range_select), .vrefl(vref), .vrefh(vref_high),
      .comp(comp), .we(we), .hold(hold2)
  );

  wire output_high = stage == 1 ? done : we;
  always @(posedge output_high) tripped = 1'b1;

  function automatic real level();
    return stage == 1 ? hold1 : hold2;
  endfunction

  // One run from a clear: the pulses at the period, then time for a slow decision
  task automatic run(input real threshold);
    vref = threshold;
    clear = 1'b1;
    clri = 1'b1;
    #100;
    clear = 1'b0;
    clri = 1'b0;
    #400;
    tripped = 1'b0;
    first_level = level();
    for (pulse = 0; pulse < pulses; pulse = pulse + 1) begin
      if (pulse > 0) #(1e9 * period - 10);
      spad = 1'b1;
      #10;
      spad = 1'b0;
    end
    #40;
    last_level = level();
    #(1e9 * settle);
  endtask

  initial begin
    if (!$value$plusargs("stage=%d", stage) || !$value$plusargs("pulses=%d", pulses)
        || !$value$plusargs("period=%f", period) || !$value$plusargs("settle=%f", settle)
        || !$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
        || !$value$plusargs("iterations=%d", iterations)) begin
      $display("trip_search: need +stage +pulses +period +settle +low +high +iterations");
      $fatal(1);
    end
    seen_trip = 1'b0;
    seen_hold = 1'b0;

    // bisect for the highest threshold that trips within the pulses
    for (index = 0; index < iterations; index = index + 1) begin
      middle = (low + high) / 2;
      run(middle);
      $display("trip_search: VREF %.4f mV %s", 1e3 * middle, tripped ? "trips" : "does not trip");
      if (tripped) begin
        low = middle;
        seen_trip = 1'b1;
      end else begin
        high = middle;
        seen_hold = 1'b1;
      end
    end

    $display("boundary = %.9g", (low + high) / 2);
    $display("first_level = %.9g", first_level);
    $display("last_level = %.9g", last_level);
    $display("both_seen = %0d", seen_trip && seen_hold);
    $finish;
  end
endmodule
