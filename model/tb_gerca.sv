// --------------------------------------------------------------------------
// tb_gerca.sv: model bench, OOK record and bandwidth
// --------------------------------------------------------------------------
`timescale 1ps / 1fs
module tb_gerca;

  localparam real PI = 3.14159265358979323846;

  // the ook bench's burst (benches/make_ook_stimulus.py), 4,000 bits long here
  localparam int  PRBS15_PERIOD = 32767;
  localparam int  N_BITS        = 4000;
  localparam int  LEAD          = 500;                        // bits before the run of 15 ones
  localparam int  START         = PRBS15_PERIOD - 14 - LEAD;  // 32253
  localparam real T_BURST       = 20.5e-6;                    // burst start (hold at the mean before)
  localparam real T_BIT         = 20e-9;                      // 50 Mb/s
  localparam real T_EDGE        = 1e-9;                       // 0-100 % edge of the light
  localparam real I_ONE         = 20e-6;                      // photocurrent of a one
  localparam real I_AMB         = 100e-6;                     // ambient under the burst
  localparam real T_STOP        = T_BURST + (N_BITS + 3) * T_BIT;

  // the sweep
  localparam real F_MID       = 1e6;   // midband, as the ac bench
  localparam real PER_DECADE  = 20.0;  // coarse sweep points a decade
  localparam real SETTLE_TO   = 1e-4;  // a tone is settled when its transient is below this share
  localparam int  BISECTIONS  = 14;    // log-frequency refinement of the crossing
  localparam int  MIN_PERIODS = 8;     // correlation window: at least 8 periods
  localparam int  MIN_SAMPLES = 2000;  // and at least 2000 steps

  logic clk = 1'b0;
  logic rst = 1'b1;
  real  iph = 0.0;
  real  vdiff;

  gerca dut (.clk(clk), .rst(rst), .iph(iph), .vdiff(vdiff));

  real dt, half_ps;

  // --------------------------------------------------------------------------
  // Steps
  // --------------------------------------------------------------------------

  // one step: apply i, read this step's output, then advance the states
  task automatic step(input real i, output real v);
    iph = i;
    #(half_ps);
    v = vdiff;
    clk = 1'b1;
    #(half_ps);
    clk = 1'b0;
  endtask

  task automatic reset_model();
    real v_unused;
    rst = 1'b1;
    step(0.0, v_unused);
    rst = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // PRBS15
  // --------------------------------------------------------------------------

  // port of gerca_bench.prbs15: bits start .. start + nbits - 1 of the
  // sequence from the all-ones seed, cyclic over the period of 32767 bits
  function automatic void prbs15(int nbits, int start, ref bit out[]);
    bit period[];
    logic [14:0] state = 15'h7FFF;
    bit nb;
    if (nbits < 1 || start < 0 || start >= PRBS15_PERIOD)
      $fatal(1, "PRBS15 needs nbits >= 1 and start in 0..%0d", PRBS15_PERIOD - 1);
    period = new[PRBS15_PERIOD];
    for (int k = 0; k < PRBS15_PERIOD; k++) begin
      nb = state[14] ^ state[13];
      period[k] = state[0];
      state = {state[13:0], nb};
    end
    if (state != 15'h7FFF) $fatal(1, "PRBS15 register did not return to its seed");
    out = new[nbits];
    for (int k = 0; k < nbits; k++) out[k] = period[(start + k) % PRBS15_PERIOD];
  endfunction

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  // the photocurrent at time t: mean before the burst, then each bit's
  // level reached over T_EDGE from the start of the bit
  function automatic real light(real t, ref bit bits[], input real mean);
    int k;
    real prev, now, x;
    if (t < T_BURST) return I_AMB + mean;
    k = int'($floor((t - T_BURST) / T_BIT));
    if (k >= N_BITS) k = N_BITS - 1;
    now = I_ONE * bits[k];
    prev = (k == 0) ? mean : I_ONE * bits[k - 1];
    x = (t - T_BURST - k * T_BIT) / T_EDGE;
    if (x < 1.0) return I_AMB + prev + (now - prev) * x;
    return I_AMB + now;
  endfunction

  // 50 Mb/s OOK, 0 / 20 uA with 1 ns edges over 100 uA of ambient: the ook
  // bench's PRBS15 from the same start, held at the burst's mean until
  // T_BURST. Writes "t vdiff" at every step to +record=PATH (default
  // build/model/record.txt; +record=none writes nothing).
  task automatic record(string path);
    bit bits[];
    int fd, ones, nsteps;
    real mean, t, v;
    prbs15(N_BITS, START, bits);
    ones = 0;
    foreach (bits[k]) ones += bits[k];
    mean = I_ONE * ones / N_BITS;
    // reset first: the step's delay lets the model check its parameters
    // (at time 0) before the record is opened, so a bad setting leaves an
    // earlier record as it was
    reset_model();
    fd = 0;
    if (path != "none") begin
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "cannot write the record %s", path);
    end
    nsteps = int'($ceil(T_STOP / dt));
    for (int n = 0; n <= nsteps; n++) begin
      t = n * dt;
      step(light(t, bits, mean), v);
      if (fd != 0) $fwrite(fd, "%.10e %.8e\n", t, v);
    end
    if (fd != 0) $fclose(fd);
    $display("record: %0d bits from PRBS15 bit %0d, mean %.4g uA, %0d steps of %g s to %g s, %s",
             N_BITS, START, mean * 1e6, nsteps + 1, dt, nsteps * dt, path);
  endtask

  // --------------------------------------------------------------------------
  // Sweep
  // --------------------------------------------------------------------------

  real tau_fast;   // sum of the low-pass sections' slowest time constants (s)
  real tau_hp;     // the ALC's time constant (s)

  function automatic real pole_tau(real f_hz);
    return (f_hz >= gerca_params::F_OFF_HZ) ? 0.0 : 1.0 / (2.0 * PI * f_hz);
  endfunction

  // the slowest decay of the pole pair: wn/(2q) when complex, the lower
  // real pole when q < 1/2
  function automatic real pair_tau(real f_hz, real qq);
    real wn = 2.0 * PI * f_hz;
    if (qq >= 0.5) return 2.0 * qq / wn;
    return 1.0 / (wn * (1.0 / (2.0 * qq) - $sqrt(1.0 / (4.0 * qq * qq) - 1.0)));
  endfunction

  // |vdiff| / |iph| of the model at frequency f (ohm)
  task automatic tone(input real f, input real amp, output real zmag);
    int nsettle, nwin, periods;
    real w, t, v, si, sc, hp_share, settle;
    w = 2.0 * PI * f;
    // the high-pass transient starts at about fhp/f of the tone
    hp_share = gerca_params::fhp_hz() / f;
    settle = $ln(1.0 / SETTLE_TO) * tau_fast;
    if (hp_share > SETTLE_TO) settle += tau_hp * $ln(hp_share / SETTLE_TO);
    nsettle = int'($ceil(settle / dt));
    periods = MIN_PERIODS;
    if (periods < int'($ceil(MIN_SAMPLES * f * dt))) periods = int'($ceil(MIN_SAMPLES * f * dt));
    nwin = int'($rtoi(periods / (f * dt) + 0.5));
    reset_model();
    for (int n = 0; n < nsettle; n++) step(amp * $sin(w * n * dt), v);
    si = 0.0;
    sc = 0.0;
    for (int n = nsettle; n < nsettle + nwin; n++) begin
      t = n * dt;
      step(amp * $sin(w * t), v);
      si += v * $sin(w * t);
      sc += v * $cos(w * t);
    end
    zmag = 2.0 / nwin * $sqrt(si * si + sc * sc) / amp;
  endtask

  function automatic real db(real x);
    return 20.0 * $log10(x);
  endfunction

  // Tone sweep: reset, drive a small tone (output 1e-3 of vlim_v, far inside
  // the tanh), settle, and take the amplitude by correlation over whole
  // periods. The -3 dB frequency is the last fall through midband - 3 dB at
  // 20 points a decade, refined by bisection in log frequency.
  task automatic bandwidth();
    real amp, z, zmid, level, f, f_lo, f_hi, f_top, z_prev, f_prev, fm, bw;
    bit found;
    int k;
    dt = gerca_params::dt();
    tau_fast = pair_tau(gerca_params::fn_hz(), gerca_params::q())
               + pole_tau(gerca_params::fp1_hz()) + pole_tau(gerca_params::fp2_hz());
    tau_hp = pole_tau(gerca_params::fhp_hz());
    amp = 1e-3 * gerca_params::vlim_v() / gerca_params::zt_ohm();
    tone(F_MID, amp, z);
    zmid = db(z);
    level = zmid - 3.0;
    f_top = 0.45 / dt;   // below Nyquist
    found = 0;
    f_lo = 0.0;
    f_hi = 0.0;
    f_prev = F_MID;
    z_prev = zmid;
    for (k = 1; ; k++) begin
      f = F_MID * 10.0 ** (k / PER_DECADE);
      if (f > f_top) break;
      tone(f, amp, z);
      if (z_prev >= level && db(z) < level) begin
        found = 1;
        f_lo = f_prev;
        f_hi = f;
      end
      // past a fall, stop once 10 dB under midband: no later rise
      if (found && db(z) < zmid - 10.0) break;
      f_prev = f;
      z_prev = db(z);
    end
    if (!found)
      $fatal(1, "the model's response does not fall 3 dB below midband (%.3f dBohm) below %g Hz", zmid, f_top);
    for (int b = 0; b < BISECTIONS; b++) begin
      fm = $sqrt(f_lo * f_hi);
      tone(fm, amp, z);
      if (db(z) >= level) f_lo = fm;
      else f_hi = fm;
    end
    bw = $sqrt(f_lo * f_hi);
    $display("model_zt_dbohm=%.6g", zmid);
    $display("model_bw_mhz=%.6g", bw * 1e-6);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // Plusargs beside the model's: +record=PATH, +prbs_dump=N, +prbs_start=S;
  // any other stops the run. +prbs_dump prints N bits of the PRBS15 and stops,
  // to check this port against the Python.
  initial begin
    bit bits[];
    int ndump, start;
    string path, line;
    gerca_params::check_plusargs("record prbs_dump prbs_start");
    dt = gerca_params::dt();
    if (!(dt > 0.0)) $fatal(1, "dt=%g s: the step must be positive", dt);
    half_ps = 0.5 * dt * 1e12;
    ndump = gerca_params::count_arg("prbs_dump", 0);
    // one branch or the other, $finish last: Verilator's $finish ends the
    // run only when this process next waits, so nothing may follow it
    if (ndump > 0) begin
      start = gerca_params::count_arg("prbs_start", START);
      prbs15(ndump, start, bits);
      line = "";
      foreach (bits[k]) line = {line, bits[k] ? "1" : "0"};
      $display("prbs15 start=%0d bits=%s", start, line);
    end else begin
      $display("model: fn_hz=%g q=%g zt_ohm=%g fp1_hz=%g fp2_hz=%g fhp_hz=%g vlim_v=%g dt=%g",
               gerca_params::fn_hz(), gerca_params::q(), gerca_params::zt_ohm(),
               gerca_params::fp1_hz(), gerca_params::fp2_hz(), gerca_params::fhp_hz(),
               gerca_params::vlim_v(), dt);
      path = gerca_params::string_arg("record", "build/model/record.txt");
      record(path);
      bandwidth();
    end
    $finish;
  end

endmodule
