`timescale 1ps/1fs

module vco #(parameter real MAX_STEP = 1e-9) (
  input  logic [2:0] band,
  input  real        vctrl,
  output logic       out,
  output logic       strobe,
  output real        freq);

  real phase, f, wait_s, t_last, now;
  bit edge_due;

  // phase counts half cycles so that every edge falls where it crosses one
  initial begin
    out = 0;
    strobe = 0;
    freq = 0;
    phase = 0;
    wait (fit.loaded);
    t_last = $realtime * 1e-12;
    forever begin
      f = fit.freq(band, vctrl);
      freq = f;
      wait_s = (1.0 - phase) / (2.0 * f);
      edge_due = wait_s <= MAX_STEP;
      if (!edge_due) wait_s = MAX_STEP;
      #(wait_s * 1e12);
      now = $realtime * 1e-12;
      phase += 2.0 * f * (now - t_last);
      t_last = now;
      if (edge_due) begin
        phase -= 1.0;
        out = ~out;
      end

      // the filter updates vctrl on the strobe, read after it in the next delta
      strobe = ~strobe;
      #0;
    end
  end
endmodule
