`timescale 1ps/1fs

module model_tb;
  logic ref_clk = 0;
  logic rst_n = 0;
  logic [2:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic reg_we = 0;
  logic [7:0] reg_rdata;
  logic [2:0] band, swallow;
  logic cp_en, preset, div_rst, lock, lol, fdiv;
  real vctrl, freq;

  ctrl logic_block (.ref_clk, .fdiv, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
                    .band, .swallow, .cp_en, .preset, .div_rst, .lock, .lol);

  pll_model dut (.ref_clk, .band, .swallow, .cp_en, .preset, .div_rst, .fdiv, .vctrl, .freq);

  string run;
  int swallow_arg, lol_count, sign;
  real ref_period, t_release, t_strike, t_step, charge, target, f_rail;
  real t_last_edge, t_bad;
  bit watch;

  // reference, its period read every cycle
  initial begin
    ref_period = 20e3;
    forever begin
      #(ref_period / 2.0) ref_clk = 1;
      #(ref_period / 2.0) ref_clk = 0;
    end
  end

  always @(posedge lol) lol_count++;

  // output frequency over each oscillator period
  always @(posedge dut.vco_out) begin
    real now, f;
    now = $realtime * 1e-12;
    if (watch && t_last_edge > 0) begin
      f = 1.0 / (now - t_last_edge);
      if (f > 1.01 * target || f < 0.99 * target) t_bad = now;
    end
    t_last_edge = now;
  end

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  task automatic wait_lock(input real limit_us);
    fork : watch_lock
      @(posedge lock) ;
      #(limit_us * 1e6) $fatal(1, "no lock within %.1f us", limit_us);
    join_any
    disable watch_lock;
  endtask

  // reset, swallow written in the first cycles, lock; vctrl starts at 0 V
  task automatic cold_start(input int s);
    #(100e3);
    rst_n = 1;
    t_release = $realtime;
    repeat (3) @(posedge ref_clk);
    write_register(3'd2, 8'(s));
    wait_lock(60.0);
  endtask

  initial begin
    lol_count = 0;
    watch = 0;
    t_last_edge = 0;
    t_bad = 0;
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run given");
    if (!$value$plusargs("swallow=%d", swallow_arg)) swallow_arg = 2;
    if (!$value$plusargs("charge=%g", charge)) charge = 0.0;
    if (!$value$plusargs("sign=%d", sign)) sign = 1;
    wait (dut.fit.loaded);
    ref_period = 1e12 / dut.fit.fref;
    target = (16 + swallow_arg) * dut.fit.fref;

    if (run == "cold") begin
      cold_start(swallow_arg);
      $display("result cold_lock_us %.6f", ($realtime - t_release) * 1e-6);
      $display("result band %0d", band);
      $display("result vctrl_v %.6f", vctrl);
    end

    // a strike at the pump output 5 ns after a reference edge, watched for 3 us
    else if (run == "strike") begin
      cold_start(swallow_arg);
      #(5e6);
      lol_count = 0;
      @(posedge ref_clk);
      #(5e3);
      t_strike = $realtime * 1e-12;
      watch = 1;
      dut.source.fire(charge);
      #(3e6 - 5e3);
      $display("result recovery_us %.6f", t_bad > t_strike ? (t_bad - t_strike) * 1e6 : 0.0);
      $display("result settled %0d", t_bad < t_strike + 2.5e-6);
      $display("result strike_lol %0d", lol_count);
      $display("result lock %0d", lock);
    end

    // reference moved 1 % beyond what the locked band reaches at a rail
    else if (run == "lol") begin
      cold_start(swallow_arg);
      #(5e6);
      f_rail = dut.fit.freq(band, sign > 0 ? dut.fit.vdd : 0.0);
      @(posedge ref_clk);
      ref_period = (16 + swallow_arg) / (f_rail * (sign > 0 ? 1.01 : 0.99)) * 1e12;
      t_step = $realtime;
      fork : watch_lol
        @(posedge lol) ;
        #(30e6) $fatal(1, "no loss of lock within 30 us of the reference step");
      join_any
      disable watch_lol;
      $display("result lol_detect_us %.6f", ($realtime - t_step) * 1e-6);
      $display("result band %0d", band);
    end

    else $fatal(1, "unknown run %s", run);
    $display("done");
    $finish;
  end
endmodule
