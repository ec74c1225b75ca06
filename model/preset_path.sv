`timescale 1ps/1fs

module preset_path (
  input  logic preset,
  output real  g_out,
  output real  v_out);

  initial begin
    g_out = 0;
    v_out = 0;
    wait (fit.loaded);
    v_out = fit.vmid;
  end

  always @(preset) begin
    wait (fit.loaded);
    g_out = preset ? 1.0 / fit.preset_ohm : 0.0;
  end
endmodule
