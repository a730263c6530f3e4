// Counter model frames testbench
`timescale 1ns / 1ps

module frames_tb;
  localparam real PULSE_WIDTH = 10.0;
  localparam real LEAST_GAP = 12.0;     // pulse width and the least low time
  localparam real CLEAR_WIDTH = 10.0;
  localparam real LEVEL_DELAY = 1.5;    // hold level sampled this long after a fall
  localparam real SETTLE = 2000.0;      // time for a late WE after the last pulse

  logic spad = 1'b0, clear = 1'b1, range_select = 1'b0;
  real vref1l = 0.2625, vref1h = 0.5625, vref2l = 0.2875, vref2h = 0.5875;
  logic we, done1;
  real hold1, hold2;

  string path;
  integer file;
  integer frames = 0;
  integer line_number = 0;
  bit levels;
  bit in_frame = 1'b0;
  realtime start;
  real we_time;
  real rises[$];

  counter dut (
      .spad(spad), .clear(clear), .range_select(range_select), .vref1l(vref1l), .vref1h(vref1h),
      .vref2l(vref2l), .vref2h(vref2h), .we(we), .done1(done1), .hold1(hold1), .hold2(hold2)
  );

  // Record Done and WE from CLEAR's fall
  always @(posedge done1) if (in_frame) $display("done1 %0d %.3f", frames, $realtime - start);

  always @(posedge we) if (in_frame && we_time < 0.0) we_time = $realtime - start;

  // Read one line, or fail at the end of the file
  task automatic next_line(output string line);
    if ($fgets(line, file) == 0) $fatal(1, "frames_tb: %s ends inside frame %0d", path, frames);
    line_number = line_number + 1;
  endtask

  // Read a frame's rises up to its end marker
  task automatic read_rises();
    string line, rest;
    real rise;
    rises.delete();
    forever begin
      next_line(line);
      if (line == "end\n" || line == "end") break;
      if ($sscanf(line, "%f %s", rise, rest) != 1)
        $fatal(1, "frames_tb: %s line %0d is neither a rise time nor 'end': %s", path, line_number, line);
      if (rises.size() == 0 ? rise <= 0.0 : rise < rises[rises.size() - 1] + LEAST_GAP)
        $fatal(1, "frames_tb: %s line %0d, rise %.3f ns comes before CLEAR's fall or within %.0f ns of the last",
               path, line_number, rise, LEAST_GAP);
      rises.push_back(rise);
    end
    if (rises.size() == 0) $fatal(1, "frames_tb: %s frame %0d holds no rise", path, frames);
  endtask

  // Clear, then drive the frame's pulses until WE
  task automatic run_frame(input logic high);
    integer driven, count;
    wait (spad === 1'b0);
    #20;
    range_select = high;
    clear = 1'b1;
    #(CLEAR_WIDTH);
    clear = 1'b0;
    start = $realtime;
    we_time = -1.0;
    in_frame = 1'b1;

    driven = 0;
    foreach (rises[i]) begin
      #(start + rises[i] - $realtime);
      if (i == 0 && ($isunknown(we) || $isunknown(done1) || we !== 1'b0 || done1 !== 1'b0))
        $fatal(1, "frames_tb: frame %0d, WE %b and DONE1 %b at the first pulse after CLEAR", frames, we, done1);
      if (we === 1'b1) break;
      spad = 1'b1;
      driven = driven + 1;
      #(PULSE_WIDTH);
      spad = 1'b0;
      if (levels) begin
        #(LEVEL_DELAY);
        $display("level %0d %0d %.6f", frames, i + 1, hold1);
      end
    end
    if (we !== 1'b1) #(SETTLE);
    in_frame = 1'b0;

    // Count the rises ahead of WE
    if (we_time < 0.0)
      $display("frame %0d range %0d supplied %0d driven %0d count none we none", frames, high, rises.size(), driven);
    else begin
      count = 0;
      foreach (rises[i]) if (rises[i] < we_time) count = count + 1;
      $display("frame %0d range %0d supplied %0d driven %0d count %0d we %.3f", frames, high, rises.size(), driven, count, we_time);
    end
  endtask

  initial begin
    string line, rest;
    integer high;

    if (!$value$plusargs("frames=%s", path)) $fatal(1, "frames_tb: no +frames=FILE given");
    levels = $test$plusargs("levels");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "frames_tb: cannot open %s", path);

    // reset from power-up
    #100;
    clear = 1'b0;
    #100;

    while ($fgets(line, file) != 0) begin
      line_number = line_number + 1;
      if ($sscanf(line, "frame %d %s", high, rest) != 1 || (high != 0 && high != 1))
        $fatal(1, "frames_tb: %s line %0d should read 'frame 0' or 'frame 1': %s", path, line_number, line);
      frames = frames + 1;
      read_rises();
      run_frame(high[0]);
    end
    $fclose(file);

    if (frames == 0) $fatal(1, "frames_tb: %s holds no frame", path);
    $display("frames %0d", frames);
    $finish;
  end
endmodule
