`timescale 1ps/1fs

module logic_tb;
  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] SWALLOW = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] STICKY = 3'd4;
  localparam real NOMINAL_PERIOD = 20e3;
  localparam int GATE_LATENCY = 5;

  logic ref_clk = 0;
  logic rst_n = 1;
  logic [2:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0;
  logic reg_we = 0;
  logic [7:0] reg_rdata;
  logic [2:0] band, swallow;
  logic cp_en, preset, div_rst, clk_en, lock, lol, fdiv;
  logic gate_state = 0;
  logic clk_out;
  real vctrl, freq;

  ctrl logic_block (.ref_clk, .fdiv, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
                    .band, .swallow, .cp_en, .preset, .div_rst, .clk_en, .lock, .lol);

  pll_model dut (.ref_clk, .band, .swallow, .cp_en, .preset, .div_rst, .fdiv, .vctrl, .freq);

  string name;
  real ref_period, t_release;
  int failures, lol_count, vco_edges;
  int preset_faults, lock_faults;
  int out_edges, unlocked_edges, unlocked_cycles, gate_open_unlocked, gate_wait, gate_wait_max;
  int case_open_unlocked, case_wait_max, band_moves_open, case_band_moves_open;
  logic [2:0] band_last;
  real gate_shut_at = -1e12;
  real search_mhz, case_search_mhz;
  bit running, reset_seen;

  // output clock gate: a latch open while the oscillator is low, as the kit's cell
  always @* if (dut.vco_out !== 1'b1) gate_state = clk_en;
  assign clk_out = dut.vco_out & gate_state;

  // reference, its period read every cycle
  initial begin
    ref_period = NOMINAL_PERIOD;
    forever begin
      #(ref_period / 2.0) ref_clk = 1;
      #(ref_period / 2.0) ref_clk = 0;
    end
  end

  // rules that hold in every state once the logic is out of reset
  always @(posedge ref_clk) begin
    #1;
    if (running) begin
      if (preset == cp_en) preset_faults++;
      if (lock && (lol || !cp_en)) lock_faults++;
    end
  end

  always @(posedge lol) lol_count++;
  always @(posedge dut.vco_out) vco_edges++;
  always @(posedge clk_out) if (clk_out === 1'b1) out_edges++;

  // the gate from the first reset on: shut whenever the loop is out of lock, and open
  // within a few cycles of lock
  always @(negedge rst_n) reset_seen = 1;

  always @(posedge clk_out)
    if (reset_seen && clk_out === 1'b1 && lock !== 1'b1) unlocked_edges++;

  // the band may move only once the gate has been shut for half a reference cycle
  always @(negedge clk_en) gate_shut_at = $realtime;

  always @(band) begin
    if (reset_seen && !$isunknown(band_last) && (clk_en !== 1'b0 || $realtime - gate_shut_at < ref_period / 2.0)) begin
      band_moves_open++;
      case_band_moves_open++;
    end
    band_last = band;
  end

  always @(posedge ref_clk) begin
    #1;
    if (reset_seen) begin
      if (lock !== 1'b1) begin
        unlocked_cycles++;
        if (unlocked_edges * 1e6 / ref_period > search_mhz) search_mhz = unlocked_edges * 1e6 / ref_period;
        if (search_mhz > case_search_mhz) case_search_mhz = search_mhz;
        if (clk_en !== 1'b0) begin
          gate_open_unlocked++;
          case_open_unlocked++;
        end
      end
      unlocked_edges = 0;
      gate_wait = lock === 1'b1 && clk_en !== 1'b1 ? gate_wait + 1 : 0;
      if (gate_wait > gate_wait_max) gate_wait_max = gate_wait;
      if (gate_wait > case_wait_max) case_wait_max = gate_wait;
    end
  end

  task automatic check(input string what, input bit ok, input string detail = "");
    if (ok)
      $display("check %s_%s pass", name, what);
    else begin
      $display("check %s_%s fail %s", name, what, detail);
      failures++;
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input real limit_us, output bit locked, output real taken_us);
    real start = $realtime;
    locked = 0;
    fork : watch
      begin
        wait (lock === 1'b1);
        locked = 1;
      end
      #(limit_us * 1e6);
    join_any
    disable watch;
    taken_us = ($realtime - start) * 1e-6;
  endtask

  task automatic wait_lol(input real limit_us, output bit lost, output real taken_us);
    real start = $realtime;
    lost = 0;
    fork : watch
      begin
        @(posedge lol);
        lost = 1;
      end
      #(limit_us * 1e6);
    join_any
    disable watch;
    taken_us = ($realtime - start) * 1e-6;
  endtask

  // reset held for 100 ns; vctrl and C1 start wherever the model is
  task automatic reset_pulse;
    running = 0;
    #(5e3);
    rst_n = 0;
    #(100e3);
    rst_n = 1;
    t_release = $realtime;
    cycles(4);
    running = 1;
  endtask

  task automatic wait_status(input int bit_index, input real limit_us, output bit seen);
    logic [7:0] status;
    real start = $realtime;
    seen = 0;
    while (!seen && $realtime - start < limit_us * 1e6) begin
      read_register(STATUS, status);
      seen = status[bit_index];
    end
  endtask

  function automatic real target(input int s);
    return (16 + s) * 1e12 / ref_period;
  endfunction

  // band whose vmid frequency is nearest the target, and the slack of one count either side
  function automatic bit band_fits(input int chosen, input real f_target);
    real best = 1e30, distance;
    for (int b = 0; b < 8; b++) begin
      distance = dut.fit.freq(b, dut.fit.vmid) - f_target;
      if (distance < 0) distance = -distance;
      if (distance < best) best = distance;
    end
    distance = dut.fit.freq(chosen, dut.fit.vmid) - f_target;
    if (distance < 0) distance = -distance;
    return distance <= best + 2.0 * f_target / 64.0;
  endfunction

  // oscillator edges over 64 reference cycles against N times 64
  task automatic check_frequency(input string what, input int s);
    int expected = (16 + s) * 64;
    @(posedge ref_clk);
    vco_edges = 0;
    out_edges = 0;
    cycles(64);
    check(what, vco_edges >= expected - 1 && vco_edges <= expected + 1,
          $sformatf("%0d oscillator edges in 64 reference cycles, %0d expected", vco_edges, expected));
    check({what, "_clk_out"}, out_edges == vco_edges,
          $sformatf("%0d clk_out edges against %0d oscillator edges", out_edges, vco_edges));
  endtask

  // the gate since the last call: shut through the search and acquisition, open in lock
  task automatic check_gate(input string what);
    check({what, "_gate_searched"}, unlocked_cycles > 0, "no cycle out of lock to judge");
    check({what, "_gate_shut"}, gate_open_unlocked == 0,
          $sformatf("clk_en high in %0d of %0d cycles out of lock", gate_open_unlocked, unlocked_cycles));
    check({what, "_gate_search_mhz"}, search_mhz == 0.0,
          $sformatf("clk_out at up to %.1f MHz out of lock", search_mhz));
    check({what, "_gate_band"}, band_moves_open == 0,
          $sformatf("band moved %0d times with the gate open or just shut", band_moves_open));
    check({what, "_gate_open"}, lock === 1'b1 && clk_en === 1'b1 && gate_wait_max <= GATE_LATENCY,
          $sformatf("lock %b clk_en %b, clk_en low in lock for %0d cycles", lock, clk_en, gate_wait_max));
    unlocked_cycles = 0;
    gate_open_unlocked = 0;
    search_mhz = 0.0;
    gate_wait_max = 0;
    band_moves_open = 0;
  endtask

  task automatic check_lock(input string what, input int s, input real limit_us);
    bit locked;
    real taken_us;
    logic [7:0] status;
    cycles(3);
    wait_lock(limit_us, locked, taken_us);
    check({what, "_lock"}, locked, $sformatf("no lock within %.1f us", limit_us));
    if (!locked) return;
    check({what, "_window"}, vctrl >= 0.30 && vctrl <= 0.80, $sformatf("vctrl %.3f V at lock", vctrl));
    cycles(50);
    check_frequency({what, "_frequency"}, s);
    check_gate(what);
    read_register(STATUS, status);
    check({what, "_status"}, status[0] == 1 && status[1] == 0 && status[2] == 0 && status[3] == 0
          && status[6:4] == band, $sformatf("status %b with band %0d", status, band));
  endtask

  task automatic check_rules;
    check("preset_or_pump", preset_faults == 0, $sformatf("preset and cp_en equal in %0d cycles", preset_faults));
    check("lock_rules", lock_faults == 0, $sformatf("lock with lol or without the pump in %0d cycles", lock_faults));
    check("gate_rules", case_open_unlocked == 0 && case_search_mhz == 0.0 && case_wait_max <= GATE_LATENCY
          && case_band_moves_open == 0,
          $sformatf("clk_en high in %0d cycles out of lock, clk_out at up to %.1f MHz out of lock, clk_en low in lock for %0d cycles, band moved %0d times with the gate open",
                    case_open_unlocked, case_search_mhz, case_wait_max, case_band_moves_open));
  endtask

  // cold start from vctrl at 0 V at N = 16 + s
  task automatic cold_start(input int s);
    bit locked;
    real taken_us;
    reset_pulse();
    write_register(SWALLOW, 8'(s));
    wait_lock(30.0 - ($realtime - t_release) * 1e-6, locked, taken_us);
    check("lock", locked, "no lock within 30 us of reset");
    if (!locked) return;
    check("band", band_fits(band, target(s)), $sformatf("band %0d for %.3f GHz", band, target(s) * 1e-9));
    check("window", vctrl >= 0.30 && vctrl <= 0.80, $sformatf("vctrl %.3f V at lock", vctrl));
    check("swallow", swallow == s, $sformatf("swallow output %0d", swallow));
    cycles(50);
    check_frequency("frequency", s);
    check_gate("start");
    check("no_lol", lol_count == 0, "loss of lock during the start");
  endtask

  // a target no band reaches: cal_fail, preset held, pump off, then a write restarts
  task automatic calibration_fails(input real period, input int fail_band);
    logic [7:0] status;
    bit failed;
    int released = 0;
    ref_period = period;
    reset_pulse();
    wait_status(2, 30.0, failed);
    check("cal_fail", failed, "no cal_fail within 30 us of reset");
    if (!failed) return;
    check("band", band == fail_band, $sformatf("band %0d", band));
    repeat (500) begin
      @(posedge ref_clk);
      #1;
      if (!preset || cp_en || lock) released++;
    end
    check("held", released == 0, $sformatf("preset released, pump on or lock in %0d cycles of cal_fail", released));
    read_register(STATUS, status);
    check("still_failed", status[2] == 1 && status[3] == 0, $sformatf("status %b", status));
    check("near_vmid", vctrl > dut.fit.vmid - 0.005 && vctrl < dut.fit.vmid + 0.005,
          $sformatf("vctrl %.3f V", vctrl));

    // back to the nominal reference, a write must restart the sequence
    ref_period = NOMINAL_PERIOD;
    write_register(SWALLOW, 8'd2);
    check_lock("restart", 2, 30.0);
  endtask

  // forced band reference 1 % (or 0.5 %) beyond what the band reaches at a rail
  task automatic held_error(input int forced, input bit high, input real error, input real limit_us);
    real f_rail, taken_us;
    bit locked, lost;
    reset_pulse();
    f_rail = dut.fit.freq(forced, high ? dut.fit.vdd : 0.0);
    ref_period = 18.0 / (f_rail * (high ? 1.0 + error : 1.0 - error)) * 1e12;
    write_register(BAND, 8'(forced));
    write_register(CTRL, 8'h03);
    wait_lock(40.0, locked, taken_us);
    check("lock", locked, "no lock at the rail within 40 us");
    if (!locked) return;
    wait_lol(20.0, lost, taken_us);
    check("lol", lost, "no loss of lock within 20 us of lock");
    if (!lost) return;
    check("lol_time", taken_us <= limit_us, $sformatf("loss of lock %.2f us after lock", taken_us));
    check("rail", high ? vctrl > dut.fit.vdd - 0.05 : vctrl < 0.05, $sformatf("vctrl %.3f V", vctrl));
    check("band", band == forced, $sformatf("band %0d", band));
  endtask

  // reference stepped beyond the locked band's reach: vctrl runs to the rail, loss of lock,
  // and the new search starts with vctrl and C1 preset from the rail
  task automatic rail_search(input bit high);
    bit lost, locked;
    real taken_us, f_rail, f_target;
    logic [7:0] value;
    cold_start(2);
    f_rail = dut.fit.freq(band, high ? dut.fit.vdd : 0.0);
    f_target = f_rail * (high ? 1.01 : 0.99);
    @(posedge ref_clk);
    ref_period = 18.0 / f_target * 1e12;
    wait_lol(10.0, lost, taken_us);
    check("lol", lost, "no loss of lock after the reference step");
    if (!lost) return;
    check("at_rail", high ? vctrl > dut.fit.vdd - 0.1 : vctrl < 0.1,
          $sformatf("vctrl %.3f V as the search restarts", vctrl));

    // the first window opens 192 + 8 cycles after the restart
    cycles(199);
    dut.filter.advance();
    check("vmid_first_window", dut.filter.v2 > dut.fit.vmid - 0.001 && dut.filter.v2 < dut.fit.vmid + 0.001,
          $sformatf("vctrl %.4f V as the first window opens", dut.filter.v2));
    check("c1_first_window", dut.filter.v1 > dut.fit.vmid - 0.001 && dut.filter.v1 < dut.fit.vmid + 0.001,
          $sformatf("C1 at %.4f V as the first window opens", dut.filter.v1));
    check_lock("relock", 2, 30.0);
    check("new_band", band_fits(band, f_target), $sformatf("band %0d for %.3f GHz", band, f_target * 1e-9));

    if (high) begin
      read_register(STICKY, value);
      check("sticky_set", value[0] == 1, "sticky flag not set by the loss of lock");
      write_register(STICKY, 8'h00);
      read_register(STICKY, value);
      check("sticky_kept", value[0] == 1, "sticky flag cleared by writing zero");
      write_register(STICKY, 8'h01);
      read_register(STICKY, value);
      check("sticky_cleared", value[0] == 0, "sticky flag not cleared by writing one");
    end
  endtask

  initial begin
    logic [7:0] value;
    real start;
    real charges[0:3];
    string strike_names[0:3];
    failures = 0;
    charges = '{0.2e-12, -0.2e-12, 0.5e-12, -0.5e-12};
    strike_names = '{"plus_02pc", "minus_02pc", "plus_05pc", "minus_05pc"};
    lol_count = 0;
    preset_faults = 0;
    lock_faults = 0;
    running = 0;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case given");
    wait (dut.fit.loaded);

    // watchdog
    fork
      begin
        #(200e6);
        check("finished", 0, "the case ran past 200 us");
        $display("done");
        $finish;
      end
    join_none

    if (name == "cold_n16") cold_start(0);
    else if (name == "cold_n17") cold_start(1);
    else if (name == "cold_n18") cold_start(2);
    else if (name == "cold_n19") cold_start(3);
    else if (name == "cold_n20") cold_start(4);

    // band 7 at vmid counts 1.30 GHz / 18 in a 90 MHz window, below 64 - 6
    else if (name == "cal_fail_high") calibration_fails(1e12 / 90e6, 7);

    // band 0 at vmid counts 0.50 GHz / 18 in a 20 MHz window, above 64 + 6
    else if (name == "cal_fail_low") calibration_fails(1e12 / 20e6, 0);

    else if (name == "swallow_write") begin
      cold_start(2);
      write_register(SWALLOW, 8'd4);
      cycles(2);
      read_register(STATUS, value);
      check("search_again", value[0] == 0 && value[3] == 1, $sformatf("status %b after the write", value));
      check_lock("n20", 4, 30.0);
      check("swallow_n20", swallow == 4, $sformatf("swallow output %0d", swallow));

      // a value above 4 is stored as 4
      write_register(SWALLOW, 8'd7);
      read_register(SWALLOW, value);
      check("swallow_limit", value == 8'd4, $sformatf("swallow reads %0d after writing 7", value));
      check_lock("limit", 4, 30.0);
      write_register(SWALLOW, 8'd0);
      check_lock("n16", 0, 30.0);
    end

    else if (name == "forced_band") begin
      cold_start(4);
      write_register(BAND, 8'd5);
      write_register(CTRL, 8'h03);
      start = $realtime;
      cycles(2);
      check("leaves_lock", lock == 0, "lock held after the band-mode write");
      wait (cp_en === 1'b1);
      check("band_forced", band == 5, $sformatf("band %0d in forced mode", band));

      // 192 cycles of wait and the divider reset, no search windows
      check("no_search", $realtime - start < 200 * NOMINAL_PERIOD,
            $sformatf("pump on %.2f us after the write", ($realtime - start) * 1e-6));
      check_lock("forced", 4, 30.0);
      check("band_held", band == 5, $sformatf("band %0d", band));
      write_register(CTRL, 8'h01);
      check_lock("automatic", 4, 30.0);
      check("band_searched", band_fits(band, target(4)), $sformatf("band %0d", band));
    end

    else if (name == "held_error_1pct") held_error(3, 1, 0.01, 6.0);
    else if (name == "held_error_05pct") held_error(3, 0, 0.005, 10.0);

    else if (name == "strikes") begin
      cold_start(2);
      cycles(250);
      lol_count = 0;
      for (int i = 0; i < 4; i++) begin
        @(posedge ref_clk);
        #(5e3);
        dut.source.fire(charges[i]);
        cycles(200);
        check(strike_names[i], lol_count == 0 && lock == 1,
              $sformatf("%0d loss-of-lock assertions, lock %b", lol_count, lock));
      end
      check("gate_held", gate_wait_max == 0 && clk_en === 1'b1,
            $sformatf("clk_en low for %0d cycles in lock", gate_wait_max));
    end

    else if (name == "rail_high") rail_search(1);
    else if (name == "rail_low") rail_search(0);

    else if (name == "reset_in_search") begin
      reset_pulse();
      cycles(250);
      read_register(STATUS, value);
      check("searching", value[3] == 1 && value[0] == 0, $sformatf("status %b", value));
      rst_n = 0;
      #(1e3);
      check("reset_outputs", preset == 1 && cp_en == 0 && lock == 0 && lol == 0,
            $sformatf("preset %b cp_en %b lock %b lol %b in reset", preset, cp_en, lock, lol));
      #(100e3);
      rst_n = 1;
      check_lock("after_reset", 2, 30.0);
    end

    else if (name == "enable") begin
      cold_start(2);
      write_register(CTRL, 8'h00);
      cycles(3);
      check("disabled", preset == 1 && cp_en == 0 && div_rst == 1 && lock == 0,
            $sformatf("preset %b cp_en %b div_rst %b lock %b", preset, cp_en, div_rst, lock));
      cycles(100);
      write_register(CTRL, 8'h01);
      check_lock("enabled", 2, 30.0);
    end

    else $fatal(1, "unknown case %s", name);

    check_rules();
    $display("done");
    $finish;
  end
endmodule
