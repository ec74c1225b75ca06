// reset bench stand-in that never calls $finish
module reset_tb;
  logic clk = 1'b0;
  always #5 clk = ~clk;
endmodule
