// --------------------------------------------------------------------------
// gerca.sv: real-number model of the transimpedance front end
// --------------------------------------------------------------------------
`timescale 1ps / 1fs
module gerca (
  input  logic clk,    // one step of dt per rising edge
  input  logic rst,    // synchronous: clears every state
  input  real  iph,    // photocurrent into `in` (A), signal and ambient
  output real  vdiff   // outp - outn (V)
);

  localparam real PI = 3.14159265358979323846;

  // parameters (read once, at time 0)
  real fn_hz, q, zt_ohm, fp1_hz, fp2_hz, fhp_hz, vlim_v, dt;

  // coefficients
  real hp_b0, hp_b1, hp_a1;
  real bq_b0, bq_b1, bq_b2, bq_a1, bq_a2;
  real p1_b0, p1_b1, p1_a1;
  real p2_b0, p2_b1, p2_a1;

  // --------------------------------------------------------------------------
  // Sections of the channel
  // --------------------------------------------------------------------------
  //   ALC       i_ac(s)  = iph(s) * s / (s + whp)             first-order high-pass:
  //                                                           the loop sinks the average photocurrent
  //   MRGC      v_in(s)  = zt * i_ac(s) * wn^2 / (s^2 + s wn/q + wn^2)
  //                                                           the input pole pair, unity DC gain
  //   post-amp  v_p1(s)  = v_in(s) / (1 + s/wp1)              pair pole
  //   follower  v_p2(s)  = v_p1(s) / (1 + s/wp2)              emitter-follower pole
  //   output    vdiff    = vlim * tanh(v_p2 / vlim)           compression of the differential output
  //
  // with s = j 2 pi f, wn = 2 pi fn_hz, whp = 2 pi fhp_hz, wpk = 2 pi fpk_hz.
  // A pole at or above 1e12 Hz is off: that section passes its input.

  // --------------------------------------------------------------------------
  // Discretisation
  // --------------------------------------------------------------------------
  // Prewarp the bilinear transform s = K (1 - 1/z) / (1 + 1/z) for each
  // section at its own corner, K = w0 / tan(w0 dt / 2), so that each pole
  // (and the pair's natural frequency) lands at its analog frequency exactly.
  // Each section is a direct-form-I difference equation
  //   y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2]
  // with k = K / w0:
  //   high-pass:  b0 = k/(1+k), b1 = -k/(1+k),           a1 = (1-k)/(1+k)
  //   low-pass:   b0 = b1 = 1/(1+k),                       a1 = (1-k)/(1+k)
  //   pole pair:  D = k^2 + k/q + 1, b0 = b2 = 1/D, b1 = 2/D,
  //               a1 = 2 (1 - k^2)/D, a2 = (k^2 - k/q + 1)/D
  // Each keeps the analog section's DC (or high-frequency) gain exactly.

  // prewarped bilinear constant k = K / w0 = 1 / tan(w0 dt / 2)
  function automatic real warp(real f_hz, real step);
    return 1.0 / $tan(PI * f_hz * step);
  endfunction

  // first-order low-pass 1 / (1 + s/wp), or a straight pass when off
  task automatic low_pass(input real f_hz, input real step,
                          output real b0, output real b1, output real a1);
    real k;
    if (f_hz >= gerca_params::F_OFF_HZ) begin
      b0 = 1.0; b1 = 0.0; a1 = 0.0;
    end else begin
      k = warp(f_hz, step);
      b0 = 1.0 / (1.0 + k);
      b1 = b0;
      a1 = (1.0 - k) / (1.0 + k);
    end
  endtask

  initial begin : setup
    real k, d;
    fn_hz  = gerca_params::fn_hz();
    q      = gerca_params::q();
    zt_ohm = gerca_params::zt_ohm();
    fp1_hz = gerca_params::fp1_hz();
    fp2_hz = gerca_params::fp2_hz();
    fhp_hz = gerca_params::fhp_hz();
    vlim_v = gerca_params::vlim_v();
    dt     = gerca_params::dt();

    if (!(dt > 0.0)) $fatal(1, "dt=%g s: the step must be positive", dt);
    if (!(q > 0.0)) $fatal(1, "q=%g: the quality factor must be positive", q);
    if (!(zt_ohm > 0.0)) $fatal(1, "zt_ohm=%g: the transimpedance must be positive", zt_ohm);
    if (!(vlim_v > 0.0)) $fatal(1, "vlim_v=%g V: the output limit must be positive", vlim_v);
    if (!(fhp_hz > 0.0 && fhp_hz < fn_hz))
      $fatal(1, "fhp_hz=%g: the ALC corner must be positive and below fn_hz=%g", fhp_hz, fn_hz);
    if (!(fn_hz > 0.0 && fn_hz < 0.5 / dt))
      $fatal(1, "fn_hz=%g: must be positive and below the Nyquist frequency %g Hz of dt", fn_hz, 0.5 / dt);
    if (!(fp1_hz > 0.0 && (fp1_hz < 0.5 / dt || fp1_hz >= gerca_params::F_OFF_HZ)))
      $fatal(1, "fp1_hz=%g: must be positive and below %g Hz (Nyquist of dt), or >= %g (off)", fp1_hz, 0.5 / dt, gerca_params::F_OFF_HZ);
    if (!(fp2_hz > 0.0 && (fp2_hz < 0.5 / dt || fp2_hz >= gerca_params::F_OFF_HZ)))
      $fatal(1, "fp2_hz=%g: must be positive and below %g Hz (Nyquist of dt), or >= %g (off)", fp2_hz, 0.5 / dt, gerca_params::F_OFF_HZ);

    // ALC high-pass s / (s + whp)
    k = warp(fhp_hz, dt);
    hp_b0 = k / (1.0 + k);
    hp_b1 = -hp_b0;
    hp_a1 = (1.0 - k) / (1.0 + k);

    // input pole pair wn^2 / (s^2 + s wn/q + wn^2)
    k = warp(fn_hz, dt);
    d = k * k + k / q + 1.0;
    bq_b0 = 1.0 / d;
    bq_b1 = 2.0 / d;
    bq_b2 = 1.0 / d;
    bq_a1 = 2.0 * (1.0 - k * k) / d;
    bq_a2 = (k * k - k / q + 1.0) / d;

    // post-amplifier and follower poles
    low_pass(fp1_hz, dt, p1_b0, p1_b1, p1_a1);
    low_pass(fp2_hz, dt, p2_b0, p2_b1, p2_a1);
  end

  // states: inputs and outputs of each section one and two steps back
  real iph_1;
  real i_ac, i_ac_1, i_ac_2;
  real v_in, v_in_1, v_in_2;
  real v_p1, v_p1_1;
  real v_p2, v_p2_1;

  // the step's outputs, from this step's input and the states
  always_comb begin
    i_ac = hp_b0 * iph + hp_b1 * iph_1 - hp_a1 * i_ac_1;
    v_in = zt_ohm * (bq_b0 * i_ac + bq_b1 * i_ac_1 + bq_b2 * i_ac_2)
           - bq_a1 * v_in_1 - bq_a2 * v_in_2;
    v_p1 = p1_b0 * v_in + p1_b1 * v_in_1 - p1_a1 * v_p1_1;
    v_p2 = p2_b0 * v_p1 + p2_b1 * v_p1_1 - p2_a1 * v_p2_1;
    vdiff = vlim_v * $tanh(v_p2 / vlim_v);
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      iph_1 <= 0.0;
      i_ac_1 <= 0.0; i_ac_2 <= 0.0;
      v_in_1 <= 0.0; v_in_2 <= 0.0;
      v_p1_1 <= 0.0;
      v_p2_1 <= 0.0;
    end else begin
      iph_1 <= iph;
      i_ac_1 <= i_ac; i_ac_2 <= i_ac_1;
      v_in_1 <= v_in; v_in_2 <= v_in_1;
      v_p1_1 <= v_p1;
      v_p2_1 <= v_p2;
    end
  end

endmodule
