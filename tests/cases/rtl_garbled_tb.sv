// reset bench stand-in whose report line cannot be read
module reset_tb;
  initial begin
    $display("unknown_bits several of 19");
    $display("reset_tb done");
    $finish;
  end
endmodule
