`timescale 1ps/1fs

module strike (
  output real i_out);

  localparam real TAU_FALL = 200e-12;
  localparam real TAU_RISE = 50e-12;
  localparam real STEP = 10e-12;
  localparam real LENGTH = 4e-9;

  initial i_out = 0;

  // charge delivered by time t of a double exponential of total charge q
  function automatic real delivered(input real q, input real t);
    return q * (1.0 - (TAU_FALL * $exp(-t / TAU_FALL) - TAU_RISE * $exp(-t / TAU_RISE))
                / (TAU_FALL - TAU_RISE));
  endfunction

  // each step carries its own share of charge, and the last one the remainder
  task automatic fire(input real q);
    real t = 0.0;
    while (t < LENGTH) begin
      i_out = (delivered(q, t + STEP) - delivered(q, t)) / STEP;
      #(STEP * 1e12);
      t += STEP;
    end
    i_out = (q - delivered(q, t)) / STEP;
    #(STEP * 1e12);
    i_out = 0;
  endtask
endmodule
