// Reset test of the decimator, which fails on any unknown output once reset has been asserted.
`timescale 1ns / 1ps

module decimator_reset_tb;

  localparam int  WINDOW = 4096;
  localparam time HALF_PERIOD = 5000;        // ns, 100 kHz

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        model_bit;
  logic        unknown_input = 1'b0;
  logic        bit_in;
  logic [12:0] count;
  logic        valid;

  int  failures = 0;
  int  checks = 0;
  bit  judged = 1'b0;
  int  held = 0;                             // count of the last window closed since release
  bit  history[$];

  channel_model channel (.clk(clk), .bit_out(model_bit));

  decimator dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .count(count), .valid(valid));

  assign bit_in = unknown_input ? 1'bx : model_bit;

  always #HALF_PERIOD clk = ~clk;

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0d ns: %s", $time, message);
  endtask

  // UNKNOWN OUTPUTS
  // Every change of an output and every falling edge is judged from the first assertion of reset on.
  always @(count or valid) begin
    #0;
    if (judged && ($isunknown(count) || $isunknown(valid)))
      fail($sformatf("unknown output, count %b valid %b", count, valid));
  end

  always @(negedge clk) begin
    #1;
    if (judged) begin
      checks++;
      if ($isunknown(count) || $isunknown(valid)) fail($sformatf("unknown output, count %b valid %b", count, valid));
    end
  end

  // REFERENCE BITS
  always @(negedge clk) if (rst_n === 1'b1) history.push_back(bit_in);

  function automatic int ones_of_last_window();
    int ones = 0;
    for (int i = history.size() - WINDOW; i < history.size(); i++) ones += history[i];
    return ones;
  endfunction

  // RESET ASSERTION
  // Reset is asserted and released between clock edges, with the clock running and with bit_in unknown, and
  // the outputs must clear at once without a clock edge.
  task automatic assert_reset(time offset, string where);
    #(offset) rst_n = 1'b0;
    judged = 1'b1;
    unknown_input = 1'b1;
    #2;
    if (count !== 13'd0 || valid !== 1'b0)
      fail($sformatf("%s: count %b valid %b 2 ns after reset", where, count, valid));
  endtask

  task automatic release_reset(int held_clocks, string where);
    repeat (held_clocks) begin
      @(negedge clk);
      #1;
      if (count !== 13'd0 || valid !== 1'b0) fail($sformatf("%s: count %b valid %b in reset", where, count, valid));
    end
    @(posedge clk);
    unknown_input = 1'b0;
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    history.delete();
    held = 0;
  endtask

  // FALLING EDGES AFTER A RELEASE
  task automatic run_clocks(int clocks, string where);
    repeat (clocks) begin
      @(negedge clk);
      #2;
      if (history.size() % WINDOW == 0) begin
        if (valid !== 1'b1) fail($sformatf("%s: no valid at clock %0d", where, history.size()));
        if (count !== ones_of_last_window())
          fail($sformatf("%s: count %0d against %0d ones", where, count, ones_of_last_window()));
        held = count;
        $display("%s: window of %0d ones at %0d ns", where, count, $time);
      end else begin
        if (valid !== 1'b0) fail($sformatf("%s: valid at clock %0d of a window", where, history.size() % WINDOW));
        if (history.size() < WINDOW && count !== 13'd0)
          fail($sformatf("%s: count %0d before the first window", where, count));
        if (history.size() > WINDOW && count !== held)
          fail($sformatf("%s: count %0d changed inside a window from %0d", where, count, held));
      end
    end
  endtask

  // SEQUENCES
  initial begin
    channel.iin = 3.0e-9;

    // power-up, registers unknown
    repeat (3) @(negedge clk);
    assert_reset(1700, "power-up");
    release_reset(3, "power-up");
    run_clocks(1500, "first window");

    // reset in the middle of a window, with ones in the accumulator
    assert_reset(3100, "mid-window");
    release_reset(2, "mid-window");
    run_clocks(2 * WINDOW + 10, "after mid-window reset");

    // reset before the last falling edge of a window, so that no count may appear
    run_clocks(WINDOW - 11, "up to a window's end");
    @(posedge clk);
    assert_reset(1200, "window's end");
    @(negedge clk);
    #1;
    if (valid !== 1'b0 || count !== 13'd0) fail($sformatf("window's end: count %0d valid %b", count, valid));
    release_reset(1, "window's end");
    run_clocks(WINDOW + 5, "after window's end reset");

    // reset with the clock stopped low
    @(negedge clk);
    #1000;
    force clk = 1'b0;
    assert_reset(200, "clock stopped");
    #(4 * HALF_PERIOD);
    if (count !== 13'd0 || valid !== 1'b0) fail($sformatf("clock stopped: count %b valid %b", count, valid));
    release clk;
    release_reset(2, "clock stopped");
    run_clocks(WINDOW + 5, "after clock-stopped reset");

    if (checks < 4 * WINDOW) fail($sformatf("only %0d falling edges judged", checks));
    $display("decimator_reset_tb summary: failures = %0d", failures);
    $finish;
  end

endmodule
