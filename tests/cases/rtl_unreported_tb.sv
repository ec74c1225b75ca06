// reset bench stand-in that ends without its report line
module reset_tb;
  initial begin
    $display("reset_tb done");
    $finish;
  end
endmodule
