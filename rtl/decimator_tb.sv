// Self-checking testbench of the decimator on bit streams of the channel model.
`timescale 1ns / 1ps

module decimator_tb;

  localparam int  WINDOW = 4096;
  localparam int  SETTLE = 2048;             // clocks before each input is counted
  localparam time HALF_PERIOD = 5000;        // ns, 100 kHz
  localparam real ISOURCE = 10.13e-9;
  localparam real ISINK = 10.13e-9;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bit_stream;
  logic [12:0] count;
  logic        valid;

  int failures = 0;
  int windows = 0;

  channel_model #(.ISOURCE(ISOURCE), .ISINK(ISINK)) channel (.clk(clk), .bit_out(bit_stream));

  decimator dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_stream), .count(count), .valid(valid));

  always #HALF_PERIOD clk = ~clk;

  // REFERENCE COUNT
  // The testbench keeps every bit of the model taken since the reset was released, and a window's ones are
  // summed afresh from that record when the window closes.
  bit history[$];

  function automatic int ones_of_last_window();
    int ones = 0;
    for (int i = history.size() - WINDOW; i < history.size(); i++) ones += history[i];
    return ones;
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0d ns: %s", $time, message);
  endtask

  // ONE INPUT
  task automatic count_input(real amps, int window_count, int saturated);
    int   expected_count;                    // count must hold its value between windows
    int   ones;
    real  ideal;

    channel.iin = amps;
    rst_n = 1'b0;
    repeat (SETTLE) @(negedge clk);

    // release between a rising and a falling edge, away from both
    @(posedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    history.delete();
    expected_count = 0;

    repeat (window_count * WINDOW) begin
      @(negedge clk);
      history.push_back(bit_stream);
      #1;
      if ($isunknown(count) || $isunknown(valid)) begin
        fail($sformatf("%e A: unknown output, count %b valid %b", amps, count, valid));
      end else if (history.size() % WINDOW == 0) begin
        ones = ones_of_last_window();
        expected_count = count;
        windows++;
        if (!valid) fail($sformatf("%e A: valid low at the end of window %0d", amps, history.size() / WINDOW));
        if (count != ones) fail($sformatf("%e A: count %0d against %0d ones", amps, count, ones));

        // the stream itself must be the one intended
        ideal = WINDOW * (amps + ISOURCE) / (ISOURCE + ISINK);
        if (saturated > 0 && ones != WINDOW) fail($sformatf("%e A: %0d ones, not a saturated window", amps, ones));
        if (saturated < 0 && ones != 0) fail($sformatf("%e A: %0d ones, not an empty window", amps, ones));
        if (saturated == 0 && (ones < ideal - 2.0 || ones > ideal + 2.0))
          fail($sformatf("%e A: %0d ones against %.1f from the charge balance", amps, ones, ideal));
        $display("%e A, window %0d: count %0d, ones %0d", amps, history.size() / WINDOW, count, ones);
      end else begin
        if (valid) fail($sformatf("%e A: valid high after clock %0d of a window", amps, history.size() % WINDOW));
        if (count != expected_count)
          fail($sformatf("%e A: count %0d changed inside a window from %0d", amps, count, expected_count));
      end
    end
  endtask

  // INPUTS
  // The saturating inputs come last, because the model's integrator runs away beyond either source and takes
  // about a thousand clocks to come back.
  initial begin
    count_input(0.0, 3, 0);
    count_input(3.0e-9, 3, 0);
    count_input(-3.0e-9, 2, 0);
    count_input(10.0e-9, 3, 0);
    count_input(-10.0e-9, 3, 0);
    count_input(7.77e-9, 2, 0);
    count_input(12.0e-9, 2, 1);
    count_input(-12.0e-9, 2, -1);

    if (windows != 20) fail($sformatf("%0d windows checked instead of 20", windows));
    $display("decimator_tb summary: failures = %0d", failures);
    $finish;
  end

endmodule
