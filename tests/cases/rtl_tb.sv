`timescale 1ns / 1ps

module rtl_tb;

  localparam real PERIOD = 20.0;

  logic       ref_clk = 1'b0;
  logic       fdiv = 1'b0;
  logic       rst_n = 1'b0;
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

  // band b runs at 1 + band_step * (b - center) of the target with preset held;
  // the loop pulls it by up to reach, else it stays pinned at that limit
  real    center = 2.3;
  real    band_step = 0.1;
  real    reach = 0.06;
  real    offset = 0.0;
  real    jitter = 0.1;
  real    error = 0.0;
  real    jump = 0.0;
  real    hold = 2000.0;
  real    watch = 20000.0;
  integer seed = 1;
  string  scenario = "cold";

  real    error_now = 0.0;
  real    error_start = -1.0;
  real    jump_now = 0.0;
  integer cycles = 0;
  integer failures = 0;

  always #(PERIOD / 2) ref_clk = ~ref_clk;

  always @(posedge ref_clk)
    cycles <= cycles + 1;

  function automatic real open_ratio(input logic [2:0] code);
    return 1.0 + band_step * ($itor(code) - center);
  endfunction

  function automatic real closed_ratio(input logic [2:0] code);
    real ratio;
    ratio = open_ratio(code);
    if (ratio > 1.0 + reach)
      return ratio - reach;
    if (ratio < 1.0 - reach)
      return ratio + reach;
    return 1.0 + error_now;
  endfunction

  function automatic real noise();
    return jitter * (2.0 * $itor($urandom(seed) % 10001) / 10000.0 - 1.0);
  endfunction

  // divided clock
  initial begin : divided
    real ideal;
    real delay;
    forever begin
      fdiv = 1'b0;
      wait (!div_rst);

      while (!div_rst && !cp_en) begin
        #(PERIOD / open_ratio(band) / 2.0) fdiv = 1'b1;
        #(PERIOD / open_ratio(band) / 2.0) fdiv = 1'b0;
      end

      if (!div_rst) begin
        @(posedge ref_clk);
        ideal = $realtime + PERIOD / closed_ratio(band) + offset;
        while (cp_en && !div_rst) begin
          if (jump_now != 0.0) begin
            ideal = ideal - jump_now * PERIOD;
            jump_now = 0.0;
            error_start = $realtime;
          end
          if (error_now != 0.0 && error_start < 0.0)
            error_start = $realtime;
          delay = ideal + noise() - $realtime;
          if (delay > 0.0)
            #(delay);
          fdiv = 1'b1;
          #(PERIOD / closed_ratio(band) / 2.0) fdiv = 1'b0;
          ideal = ideal + PERIOD / closed_ratio(band);
        end
      end
    end
  end

  task automatic write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic check(input string what, input integer got, input integer expected);
    if (got !== expected) begin
      failures = failures + 1;
      $display("mismatch %s: %0d, expected %0d", what, got, expected);
    end
  endtask

  task automatic wait_lock(input real limit, output real lock_time);
    real start;
    start = $realtime;
    lock_time = -1.0;
    while (!lock && $realtime - start < limit)
      @(posedge ref_clk);
    if (lock)
      lock_time = $realtime;
  endtask

  task automatic wait_lol(input real limit, output real lol_time);
    lol_time = -1.0;
    fork
      wait (lol);
      #(limit);
    join_any
    disable fork;
    if (lol)
      lol_time = $realtime;
  endtask

  task automatic cold_start();
    real    release_time;
    real    lock_time;
    real    lol_time;
    integer preset_cycle;
    integer lock_cycle;
    logic [7:0] data;

    release_time = $realtime;
    preset_cycle = -1;
    fork
      begin
        @(negedge preset);
        preset_cycle = cycles;
      end
    join_none
    wait_lock(40000.0, lock_time);
    disable fork;
    read(3'd3, data);
    $display("cal_fail = %0d", data[2]);
    $display("band = %0d", band);
    $display("preset_cycles = %0d", preset_cycle);
    if (lock_time < 0.0) begin
      $display("lock_ns = -1");
      return;
    end
    lock_cycle = cycles;
    $display("lock_cycles = %0d", lock_cycle);
    $display("lock_ns = %.1f", lock_time - release_time);

    #(hold);
    if (lol) begin
      $display("lol_early = 1");
      return;
    end
    error_now = error;
    jump_now  = jump;
    wait_lol(watch, lol_time);
    if (lol_time >= 0.0)
      lol_time = lol_time - error_start;
    $display("lol_ns = %.1f", lol_time);
  endtask

  task automatic rail();
    real lock_time;
    real lol_time;
    wait_lock(40000.0, lock_time);
    $display("band = %0d", band);
    if (lock_time < 0.0) begin
      $display("lock_ns = -1");
      return;
    end
    wait_lol(watch, lol_time);
    if (lol_time >= 0.0)
      lol_time = lol_time - lock_time;
    $display("lol_ns = %.1f", lol_time);
    @(posedge ref_clk);
    $display("preset_after_lol = %0d", preset);
    wait_lock(40000.0, lock_time);
    $display("relock = %0d", lock_time >= 0.0);
  endtask

  task automatic timeout();
    real start;
    real lol_time;
    wait (cp_en);
    start = $realtime;
    fork
      wait (lock);
      wait (lol);
    join_any
    disable fork;
    $display("lock_seen = %0d", lock);
    $display("lol_cycles = %.0f", ($realtime - start) / PERIOD);
    @(posedge ref_clk);
    #1;
    $display("preset_after_lol = %0d", preset);
    $display("busy_after_lol = %0d", dut.busy);
  endtask

  task automatic registers();
    logic [7:0] data;
    real        lock_time;
    real        lol_time;
    real        start;

    // reset values
    read(3'd0, data);
    check("CTRL", data, 8'h01);
    read(3'd1, data);
    check("BAND", data, 8'h03);
    read(3'd2, data);
    check("SWALLOW", data, 8'h02);
    read(3'd3, data);
    check("STATUS", data, 8'h48);
    read(3'd4, data);
    check("STICKY", data, 8'h00);
    read(3'd5, data);
    check("COUNT", data, 8'h00);
    read(3'd6, data);
    check("unused", data, 8'h00);
    check("swallow", swallow, 2);
    check("preset", preset, 1);
    check("cp_en", cp_en, 0);
    check("div_rst", div_rst, 0);

    // swallow limit and retiming
    write(3'd2, 8'h07);
    read(3'd2, data);
    check("SWALLOW above 4", data, 8'h04);
    check("swallow at wait entry", swallow, 4);

    // enable low
    write(3'd0, 8'h00);
    @(negedge ref_clk);
    check("disabled preset", preset, 1);
    check("disabled cp_en", cp_en, 0);
    check("disabled div_rst", div_rst, 1);
    check("disabled lock", lock, 0);
    write(3'd2, 8'h01);
    repeat (4) @(negedge ref_clk);
    check("swallow held while disabled", swallow, 4);
    check("disabled div_rst after write", div_rst, 1);

    // forced band
    write(3'd1, 8'h05);
    write(3'd0, 8'h03);
    start = $realtime;
    @(negedge ref_clk);
    check("swallow after enable", swallow, 1);
    check("band held at wait entry", band, 4);
    @(negedge ref_clk);
    check("band forced", band, 5);
    check("wait div_rst", div_rst, 0);
    wait (div_rst);
    check("forced wait cycles", ($realtime - start) / PERIOD, 193);
    wait_lock(10000.0, lock_time);
    check("forced lock", lock, 1);
    check("forced band in use", band, 5);
    read(3'd3, data);
    check("STATUS locked", data, 8'h51);
    read(3'd5, data);
    check("COUNT locked", data >= 63 && data <= 65, 1);

    // loss of lock in forced mode
    error_now = 0.02;
    wait_lol(10000.0, lol_time);
    check("forced lol", lol, 1);
    check("forced lol lock", lock, 0);
    @(negedge ref_clk);
    check("forced lol band", band, 5);
    check("forced lol busy", dut.busy, 0);
    read(3'd4, data);
    check("STICKY set", data, 8'h01);
    error_now = 0.0;
    wait_lock(10000.0, lock_time);
    check("forced relock", lock, 1);
    check("lol cleared by lock", lol, 0);
    read(3'd4, data);
    check("STICKY kept", data, 8'h01);
    write(3'd4, 8'h00);
    read(3'd4, data);
    check("STICKY write 0", data, 8'h01);
    write(3'd4, 8'h01);
    read(3'd4, data);
    check("STICKY cleared", data, 8'h00);

    // a write that keeps the mode does not restart
    write(3'd0, 8'h03);
    repeat (4) @(negedge ref_clk);
    check("same mode keeps lock", lock, 1);

    // a restart clears loss of lock
    error_now = 0.02;
    wait_lol(10000.0, lol_time);
    check("second lol", lol, 1);
    error_now = 0.0;
    write(3'd1, 8'h05);
    @(negedge ref_clk);
    check("lol cleared by restart", lol, 0);
    check("restart after lol preset", preset, 1);
    check("restart after lol busy", dut.busy, 1);
    read(3'd4, data);
    check("STICKY after second lol", data, 8'h01);

    // back to automatic search
    write(3'd0, 8'h01);
    @(negedge ref_clk);
    check("restart preset", preset, 1);
    check("restart lock", lock, 0);
    check("restart band held", band, 5);
    @(negedge ref_clk);
    check("restart band", band, 4);
    read(3'd3, data);
    check("STATUS busy", data, 8'h48);
  endtask

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("center=%f", center));
    void'($value$plusargs("band_step=%f", band_step));
    void'($value$plusargs("reach=%f", reach));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("jitter=%f", jitter));
    void'($value$plusargs("error=%f", error));
    void'($value$plusargs("jump=%f", jump));
    void'($value$plusargs("hold=%f", hold));
    void'($value$plusargs("watch=%f", watch));
    void'($value$plusargs("seed=%d", seed));

    repeat (5) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    @(posedge ref_clk);
    cycles = 0;

    if (scenario == "cold")
      cold_start();
    else if (scenario == "rail")
      rail();
    else if (scenario == "timeout")
      timeout();
    else if (scenario == "registers")
      registers();
    else begin
      failures = failures + 1;
      $display("unknown scenario %s", scenario);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
