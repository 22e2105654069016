module silent_tb;
  initial begin
    #10 $display("silent_tb: no summary");
    $finish;
  end
endmodule
