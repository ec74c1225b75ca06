`timescale 1ns / 1ps

module gate_enable_tb;

  logic fdiv = 1'b0;
  logic lock = 1'b0;
  logic clk_en;
  bit   running = 1'b1;
  int   edges_seen;
  int   off_edge;
  int   high_unlocked;
  real  since;

  gate_enable dut (.*);

  // divided clock at 50 MHz that the bench can stop low
  always begin
    #10;
    if (running) fdiv = ~fdiv;
  end

  always @(posedge fdiv) edges_seen++;

  // clk_en may rise only with a divided edge
  always @(posedge clk_en) begin
    #0;
    if (fdiv !== 1'b1 || $realtime - since > 0.001) off_edge++;
  end
  always @(posedge fdiv) since = $realtime;

  always @(posedge clk_en or negedge lock) begin
    #0.001;
    if (clk_en !== 1'b0 && lock === 1'b0) high_unlocked++;
  end

  initial begin
    real start;
    off_edge = 0;
    high_unlocked = 0;
    since = -1.0;

    // lock rises between edges, clk_en follows on the third divided edge
    #105 lock = 1'b1;
    edges_seen = 0;
    wait (clk_en === 1'b1);
    $display("open_edges = %0d", edges_seen);
    #200;

    // lock falls while the divided clock runs
    @(negedge fdiv);
    #3 lock = 1'b0;
    start = $realtime;
    wait (clk_en === 1'b0);
    $display("running_fall_ns = %.3f", $realtime - start);

    // lock for one divided period only, too short to open the gate
    #100 lock = 1'b1;
    @(posedge fdiv);
    #5 lock = 1'b0;
    #200;
    $display("short_lock_opened = %0d", clk_en === 1'b1 ? 1 : 0);

    // lock falls after the divided clock has stopped
    lock = 1'b1;
    wait (clk_en === 1'b1);
    @(negedge fdiv);
    running = 1'b0;
    #100 lock = 1'b0;
    #50;
    $display("stopped_en = %0d", clk_en === 1'b0 ? 0 : 1);

    // the divided clock comes back with lock still low
    running = 1'b1;
    #200;
    $display("restarted_en = %0d", clk_en === 1'b0 ? 0 : 1);
    $display("off_edge = %0d", off_edge);
    $display("high_unlocked = %0d", high_unlocked);
    $finish;
  end

endmodule
