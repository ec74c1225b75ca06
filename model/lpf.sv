`timescale 1ps/1fs

module lpf (
  input  logic strobe,
  input  real i_pump,
  input  real i_strike,
  input  real g_preset,
  input  real v_preset,
  output real vctrl,
  output real vc1);

  real cv, r, c1;
  real v2, v1;
  real current, conductance, source;
  real t_last;
  bit ready = 0;

  initial begin
    v2 = 0;
    v1 = 0;
    vctrl = 0;
    vc1 = 0;
    current = 0;
    conductance = 0;
    source = 0;
    t_last = 0;
    wait (fit.loaded);
    cv = fit.c2_f + fit.cnode_f;
    r = fit.r_ohm;
    c1 = fit.c1_f;
    ready = 1;
  end

  // exact for a constant current and preset conductance over the interval
  task automatic advance;
    real h, d, d_end, tau, q, a11, a12, a21, a22, b1;
    real det, x1, x2, trace, root, l1, l2, e1, e2, y1, y2;
    h = $realtime * 1e-12 - t_last;
    t_last = $realtime * 1e-12;
    if (h <= 0 || !ready) return;

    if (conductance == 0) begin
      // total charge ramps, the difference v2 - v1 relaxes
      q = cv * v2 + c1 * v1 + current * h;
      tau = r * cv * c1 / (cv + c1);
      d_end = current * tau / cv;
      d = d_end + (v2 - v1 - d_end) * $exp(-h / tau);
      v1 = (q - cv * d) / (cv + c1);
      v2 = v1 + d;
    end else begin
      // x' = A x + b on (v2, v1), distinct real eigenvalues
      a11 = -(conductance + 1.0 / r) / cv;
      a12 = 1.0 / (r * cv);
      a21 = 1.0 / (r * c1);
      a22 = -1.0 / (r * c1);
      b1 = (current + conductance * source) / cv;
      det = a11 * a22 - a12 * a21;
      x1 = -a22 * b1 / det;
      x2 = a21 * b1 / det;
      trace = a11 + a22;
      root = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + root;
      l2 = trace / 2.0 - root;
      e1 = $exp(l1 * h);
      e2 = $exp(l2 * h);
      y1 = v2 - x1;
      y2 = v1 - x2;
      // Sylvester: exp(A h) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2)
      v2 = x1 + (e1 * ((a11 - l2) * y1 + a12 * y2) - e2 * ((a11 - l1) * y1 + a12 * y2)) / (l1 - l2);
      v1 = x2 + (e1 * (a21 * y1 + (a22 - l2) * y2) - e2 * (a21 * y1 + (a22 - l1) * y2)) / (l1 - l2);
    end

    // the rails clamp the node, the pump sources stop there too
    if (v2 > fit.vdd) v2 = fit.vdd;
    if (v2 < 0) v2 = 0;
    vctrl = v2;
    vc1 = v1;
  endtask

  // the oscillator strobes every step so that it reads the node as it is at that moment
  always @(strobe) advance();

  always @(i_pump, i_strike, g_preset, v_preset) begin
    advance();
    current = i_pump + i_strike;
    conductance = g_preset;
    source = v_preset;
  end

  // initial condition of both capacitors, from a testbench
  task automatic set_state(input real v_node, input real v_c1);
    advance();
    v2 = v_node;
    v1 = v_c1;
    vctrl = v2;
    vc1 = v1;
  endtask
endmodule
