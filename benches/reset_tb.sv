`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fdiv = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [2:0] swallow;
  logic       cp_en;
  logic       preset;
  logic       div_rst;
  logic       clk_en;
  logic       lock;
  logic       lol;

  ctrl dut (.*);

  // the divided clock is left unrelated to the reference
  always #10 ref_clk = ~ref_clk;
  always #3.1 fdiv = ~fdiv;

  function automatic int unknown(input logic [7:0] value, input int width);
    int bits;
    bits = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        bits++;
    return bits;
  endfunction

  initial begin : sequence_and_report
    logic [7:0] rdata_unknown;
    int         bits;

    // run from the unknown state, then reset away from a clock edge
    repeat (5) @(posedge ref_clk);
    #3 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);

    // every read address, a bit counts once if unknown at any of them
    rdata_unknown = 8'd0;
    for (int addr = 0; addr < 8; addr++) begin
      @(negedge ref_clk);
      reg_addr = 3'(addr);
      #1;
      for (int i = 0; i < 8; i++)
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1)
          rdata_unknown[i] = 1'b1;
    end

    bits = $countones(rdata_unknown)
         + unknown(8'(band), 3) + unknown(8'(swallow), 3)
         + unknown(8'(cp_en), 1) + unknown(8'(preset), 1) + unknown(8'(div_rst), 1)
         + unknown(8'(clk_en), 1)
         + unknown(8'(lock), 1) + unknown(8'(lol), 1);
    $display("unknown_bits %0d of 20", bits);
    $display("reset_tb done");
    $finish;
  end

endmodule
