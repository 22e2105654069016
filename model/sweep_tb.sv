// Sweeps the channel model over the inputs in inputs.txt and prints each window's ones and OUT at its ends.
`timescale 1ns / 1ps

module sweep_tb #(
  parameter real PERIOD = 10e-6,
  parameter real CINT = 1e-12,
  parameter real CELECTRODE = 1e-12,
  parameter real GAIN = 2800.0,
  parameter real RTRACK = 0.0,
  parameter real ISOURCE = 10.13e-9,
  parameter real ISINK = 10.13e-9,
  parameter real ILEAK = 0.0,
  parameter real QRISE = 0.0,
  parameter real QFALL = 0.0,
  parameter real COMPARATOR_OFFSET = 0.0,
  parameter real VREF = 0.6,
  parameter int  INPUTS = 73,
  parameter int  SETTLE = 64,                // clocks at each new input before its window
  parameter int  WINDOW = 4096
);

  localparam real HALF_PERIOD_NS = PERIOD * 0.5e9;

  logic clk = 1'b0;
  logic bit_out;
  real current;
  real start;                                // V, OUT at the window's first edge
  int file;
  int ones;

  channel_model #(
    .PERIOD(PERIOD), .CINT(CINT), .CELECTRODE(CELECTRODE), .GAIN(GAIN), .RTRACK(RTRACK), .ISOURCE(ISOURCE), .ISINK(ISINK),
    .ILEAK(ILEAK), .QRISE(QRISE), .QFALL(QFALL), .COMPARATOR_OFFSET(COMPARATOR_OFFSET), .VREF(VREF),
    .OUT_START(VREF), .BIT_START(1'b0)
  ) dut (
    .clk(clk),
    .bit_out(bit_out)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // PARAMETERS AS RECEIVED
  initial begin
    $display("parameter PERIOD %.9e", PERIOD);
    $display("parameter CINT %.9e", CINT);
    $display("parameter CELECTRODE %.9e", CELECTRODE);
    $display("parameter GAIN %.9e", GAIN);
    $display("parameter RTRACK %.9e", RTRACK);
    $display("parameter ISOURCE %.9e", ISOURCE);
    $display("parameter ISINK %.9e", ISINK);
    $display("parameter ILEAK %.9e", ILEAK);
    $display("parameter QRISE %.9e", QRISE);
    $display("parameter QFALL %.9e", QFALL);
    $display("parameter COMPARATOR_OFFSET %.9e", COMPARATOR_OFFSET);
    $display("parameter VREF %.9e", VREF);
  end

  // ONE WINDOW PER INPUT
  initial begin
    file = $fopen("inputs.txt", "r");
    if (file == 0) $fatal(1, "inputs.txt cannot be read");
    for (int n = 0; n < INPUTS; n++) begin
      if ($fscanf(file, "%e", current) != 1) $fatal(1, "inputs.txt holds fewer than %0d inputs", INPUTS);
      @(negedge clk) dut.iin = current;
      repeat (SETTLE) @(posedge clk);
      #1 start = dut.out;
      ones = 0;
      repeat (WINDOW) begin
        @(posedge clk);
        #1 ones += bit_out;
      end
      $display("input %.6e ones %0d start %.9e end %.9e", current, ones, start, dut.out);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
