// Runs the channel model for a number of clocks at one input and prints each clock's bit and OUT.
`timescale 1ns / 1ps

module trace_tb #(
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
  parameter real OUT_START = 0.6,
  parameter bit  BIT_START = 1'b0,
  parameter real IIN = 3e-9,                 // A into ELEC
  parameter int  CLOCKS = 256,
  parameter bit  RESTART = 1'b0              // each clock from the state in edges.txt rather than the model's own
);

  localparam real HALF_PERIOD_NS = PERIOD * 0.5e9;

  logic clk = 1'b0;
  logic bit_out;

  channel_model #(
    .PERIOD(PERIOD), .CINT(CINT), .CELECTRODE(CELECTRODE), .GAIN(GAIN), .RTRACK(RTRACK), .ISOURCE(ISOURCE), .ISINK(ISINK),
    .ILEAK(ILEAK), .QRISE(QRISE), .QFALL(QFALL), .COMPARATOR_OFFSET(COMPARATOR_OFFSET), .VREF(VREF),
    .OUT_START(OUT_START), .BIT_START(BIT_START)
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
    $display("parameter OUT_START %.9e", OUT_START);
    $display("parameter IIN %.9e", IIN);
  end

  // ONE LINE PER CLOCK
  initial begin : clocks
    int file;
    real out_given;
    int bit_given;

    #1 dut.iin = IIN;
    if (RESTART) begin
      file = $fopen("edges.txt", "r");
      if (file == 0) $fatal(1, "edges.txt cannot be read");
    end
    for (int k = 0; k < CLOCKS; k++) begin
      // OUT at the clock's first edge and the bit of the period that ends there
      if (RESTART) begin
        if ($fscanf(file, "%f %d", out_given, bit_given) != 2) $fatal(1, "edges.txt ends before clock %0d", k);
        dut.out = out_given;
        dut.bit_out = bit_given[0];
      end
      @(posedge clk);
      #1 $display("clock %0d bit %0d out %.9e", k, bit_out, dut.out);
    end
    $finish(0);
  end

endmodule
