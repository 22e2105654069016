module broken_tb;
  logic clk
  initial $finish;
endmodule
