`timescale 1ps/1fs

module step_tb;
  logic ref_clk = 0;
  logic [2:0] band = 3;
  logic [2:0] swallow = 2;
  logic cp_en = 0;
  logic preset = 0;
  logic div_rst = 1;
  logic fdiv;
  real vctrl, freq;

  string run;
  int band_arg, swallow_arg, edges;
  real vctrl0, charge, offset, t_first, t_last, v_before;
  real phase_at, phase_size, freq_at, freq_size, step_stop, phase_error0;
  logic fdiv_held = 0;

  pll_model dut (.ref_clk, .band, .swallow, .cp_en, .preset, .div_rst, .fdiv, .vctrl, .freq);

  // reference with a phase step of phase_size seconds at phase_at and a frequency step of
  // freq_size (a share) at freq_at, until step_stop; a negative time leaves its step out
  task automatic step_reference(input real t_first_edge);
    real nominal = t_first_edge, actual;
    while (nominal < step_stop) begin
      actual = nominal + (phase_at >= 0 && nominal >= phase_at ? phase_size : 0.0);
      #(actual * 1e12 - $realtime);
      ref_clk = 1;
      dut.filter.advance();
      $display("ref %.9e %.9e", $realtime * 1e-12, dut.filter.v2);
      #(5e3);
      ref_clk = 0;
      nominal += (freq_at >= 0 && nominal >= freq_at) ? 20e-9 / (1 + freq_size) : 20e-9;
    end
  endtask

  always @(posedge fdiv) if (run == "step") $display("fdiv %.9e", $realtime * 1e-12);

  always @(posedge dut.vco_out) begin
    if (edges == 0) t_first = $realtime * 1e-12;
    t_last = $realtime * 1e-12;
    edges++;
  end

  initial begin
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run given");
    if (!$value$plusargs("band=%d", band_arg)) band_arg = 3;
    if (!$value$plusargs("swallow=%d", swallow_arg)) swallow_arg = 2;
    if (!$value$plusargs("vctrl=%g", vctrl0)) vctrl0 = 0.0;
    if (!$value$plusargs("charge=%g", charge)) charge = 0.0;
    if (!$value$plusargs("offset=%g", offset)) offset = 0.0;
    if (!$value$plusargs("phase_at=%g", phase_at)) phase_at = -1.0;
    if (!$value$plusargs("phase_size=%g", phase_size)) phase_size = 0.0;
    if (!$value$plusargs("freq_at=%g", freq_at)) freq_at = -1.0;
    if (!$value$plusargs("freq_size=%g", freq_size)) freq_size = 0.0;
    if (!$value$plusargs("step_stop=%g", step_stop)) step_stop = 0.0;
    if (!$value$plusargs("phase_error0=%g", phase_error0)) phase_error0 = 0.0;
    band = band_arg;
    swallow = swallow_arg;
    edges = 0;
    wait (dut.fit.loaded);
    dut.filter.set_state(vctrl0, vctrl0);

    // pump on, no logic, the first reference edge phase_error0 ahead of the first divided edge
    if (run == "step") begin
      repeat (2) @(posedge dut.vco_out);
      t_first = $realtime * 1e-12;
      #(0.1e12 / dut.fit.freq(band, vctrl0));
      div_rst = 0;
      cp_en = 1;
      step_reference(t_first + (16 + swallow) / dut.fit.freq(band, vctrl0) + dut.fit.div_delay_s - phase_error0);
    end

    // free-running oscillator over 400 ns
    else if (run == "vco") begin
      #(20e3);
      edges = 0;
      #(400e3);
      $display("result freq_hz %.9e", (edges - 1) / (t_last - t_first));
    end

    // strike into the filter with the pump off
    else if (run == "strike") begin
      #(10e3);
      v_before = vctrl;
      fork
        dut.source.fire(charge);
      join_none
      #(5e3);
      dut.filter.advance();
      $display("result step_5ns_v %.9e", dut.vctrl - v_before);
      #(1e6);
      dut.filter.advance();
      $display("result step_1us_v %.9e", dut.vctrl - v_before);
    end

    // up held on from one reference edge, no divided edge to end it
    else if (run == "filter") begin
      cp_en = 1;
      #(10e3);
      ref_clk = 1;
      for (int i = 0; i <= 50; i++) begin
        dut.filter.advance();
        $display("filter %.9e %.9e %.9e", $realtime * 1e-12 - 10e-9, dut.filter.v2, dut.filter.v1);
        #(10e3);
      end
    end

    // one comparison with fdiv OFFSET seconds after the reference, pump on
    else if (run == "comparison") begin
      force dut.fdiv = fdiv_held;
      cp_en = 1;
      #(10e3);
      dut.filter.advance();
      v_before = dut.vctrl;
      fork
        begin
          #(offset > 0 ? 0.0 : -offset * 1e12);
          ref_clk = 1;
        end
        begin
          #(offset > 0 ? offset * 1e12 : 0.0);
          fdiv_held = 1;
        end
      join
      #(5e3);
      dut.filter.advance();
      $display("result step_v %.9e", dut.vctrl - v_before);
    end

    else $fatal(1, "unknown run %s", run);
    $display("done");
    $finish;
  end
endmodule
