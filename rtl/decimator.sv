// Counting decimator of the channel's bit stream over windows of 4096 clocks.
`timescale 1ns / 1ps

module decimator (
  input  logic        clk,
  input  logic        rst_n,                 // asynchronous, active low
  input  logic        bit_in,
  output logic [12:0] count,                 // ones of the last complete window, 0 to 4096
  output logic        valid                  // high for one clock after count is loaded
);

  logic [11:0] window;                       // bits taken so far in this window
  logic [12:0] accumulator;                  // ones among them
  logic [12:0] total;
  logic        last;

  assign total = accumulator + {12'd0, bit_in};
  assign last  = &window;

  // bit_in is taken at the falling edge, half a period after the comparator decides at the rising edge, so
  // every register of the decimator runs on the falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window      <= '0;
      accumulator <= '0;
      count       <= '0;
      valid       <= 1'b0;
    end else begin
      window <= window + 12'd1;
      valid  <= last;
      if (last) begin
        count       <= total;
        accumulator <= '0;
      end else begin
        accumulator <= total;
      end
    end
  end

endmodule
