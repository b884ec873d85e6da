// ==============================================================================
// tb_model.sv   testbench of the real-number channel model
// ==============================================================================

`timescale 1ns / 1fs

module tb_model;

  localparam real PI             = 3.14159265358979;
  localparam int  SETTLE_PERIODS = 128;
  localparam int  STATIC_PERIODS = 16;
  localparam int  FIT_PERIODS    = 64;

  // ----------------------------------------------------------------------------
  // Parameters from the command line
  // ----------------------------------------------------------------------------

  real f_lock;
  real r1_a, r1_b, c1_a, c1_b, v1_a, v1_b, kept1_a, kept1_b;
  real r2_a, r2_b, c2_a, c2_b, v2_a, v2_b, kept2_a, kept2_b;
  real q_rep, k1, k2, i_gm, g;
  real amplitude, tone;

  // A value must be one plain number; anything left over fails the run.
  function automatic real number(input string name, input logic needed, input real fallback);
    string text, rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (needed)
        $fatal(1, "model: parameter %s is missing", name);
      return fallback;
    end
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "model: parameter %s is not a number: '%s'", name, text);
    if (value != value || value > 1e300 || value < -1e300)
      $fatal(1, "model: parameter %s is not finite: '%s'", name, text);
    return value;
  endfunction

  function automatic real positive(input string name);
    real value;
    value = number(name, 1'b1, 0.0);
    if (!(value > 0.0))
      $fatal(1, "model: parameter %s must be positive, not %g", name, value);
    return value;
  endfunction

  // The kept share is an effective figure from a locked block run, so it may
  // read a little above 1; below 1 + r the side still contracts.
  function automatic real kept(input string name, input real r);
    real value;
    value = number(name, 1'b0, 1.0);
    if (!(value > 0.0 && value < 1.0 + r))
      $fatal(1, "model: parameter %s must lie between 0 and 1 + r (%g), not %g", name, 1.0 + r, value);
    return value;
  endfunction

  // ----------------------------------------------------------------------------
  // Model and input tone
  // ----------------------------------------------------------------------------

  real  v_in, duty_pct, duty_time;
  logic start, period_done, locked;

  tobilo_model model (
    .f_lock (f_lock),
    .r1_a (r1_a), .r1_b (r1_b), .c1_a (c1_a), .c1_b (c1_b),
    .v1_a (v1_a), .v1_b (v1_b), .kept1_a (kept1_a), .kept1_b (kept1_b),
    .r2_a (r2_a), .r2_b (r2_b), .c2_a (c2_a), .c2_b (c2_b),
    .v2_a (v2_a), .v2_b (v2_b), .kept2_a (kept2_a), .kept2_b (kept2_b),
    .q_rep (q_rep), .k1 (k1), .k2 (k2), .i_gm (i_gm), .g (g),
    .v_in (v_in), .start (start),
    .duty_pct (duty_pct), .duty_time (duty_time),
    .period_done (period_done), .locked (locked)
  );

  // the tone is updated 256 times a lock period, well above 60 kHz
  initial begin
    v_in = 0.0;
    forever begin
      #(1e9 / (256.0 * 32768.0));
      v_in = amplitude * $sin(2.0 * PI * tone * $realtime * 1e-9);
    end
  end

  // ----------------------------------------------------------------------------
  // Per-period duty
  // ----------------------------------------------------------------------------

  real  duties [$];
  real  times [$];
  logic all_locked;

  task automatic collect(input int periods);
    duties.delete();
    times.delete();
    all_locked = 1'b1;
    repeat (periods) begin
      @(period_done);
      duties.push_back(duty_pct);
      times.push_back(duty_time);
      all_locked = all_locked && locked;
    end
  endtask

  task automatic settle();
    repeat (SETTLE_PERIODS) @(period_done);
  endtask

  // frequency seen in once-a-period samples
  function automatic real aliased(input real frequency);
    real folded;
    folded = frequency - f_lock * $floor(frequency / f_lock + 0.5);
    return folded < 0.0 ? -folded : folded;
  endfunction

  // ----------------------------------------------------------------------------
  // Least-squares fit of mean, sine and cosine
  // ----------------------------------------------------------------------------

  function automatic real det3(input real a, b, c, d, e, f, g, h, i);
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g);
  endfunction

  task automatic fit(input real frequency, output real amplitude_pts, output real residual_pts);
    real s0, s1, s2, s11, s12, s22, y0, y1, y2;
    real omega, base, sine, cosine, mean, in_phase, quadrature, error, worst;
    omega = 2.0 * PI * frequency;
    s0 = 0.0;  s1 = 0.0;  s2 = 0.0;  s11 = 0.0;  s12 = 0.0;  s22 = 0.0;
    y0 = 0.0;  y1 = 0.0;  y2 = 0.0;
    foreach (duties[k]) begin
      sine   = $sin(omega * times[k]);
      cosine = $cos(omega * times[k]);
      s0  += 1.0;
      s1  += sine;
      s2  += cosine;
      s11 += sine * sine;
      s12 += sine * cosine;
      s22 += cosine * cosine;
      y0  += duties[k];
      y1  += duties[k] * sine;
      y2  += duties[k] * cosine;
    end

    // normal equations of (mean, sine, cosine), by Cramer's rule
    base = det3(s0, s1, s2, s1, s11, s12, s2, s12, s22);
    if (base == 0.0)
      $fatal(1, "model: the fit at %g Hz is singular", frequency);
    mean       = det3(y0, s1, s2, y1, s11, s12, y2, s12, s22) / base;
    in_phase   = det3(s0, y0, s2, s1, y1, s12, s2, y2, s22) / base;
    quadrature = det3(s0, s1, y0, s1, s11, y1, s2, s12, y2) / base;
    amplitude_pts = $sqrt(in_phase ** 2 + quadrature ** 2);

    worst = 0.0;
    foreach (duties[k]) begin
      error = duties[k] - mean - in_phase * $sin(omega * times[k])
              - quadrature * $cos(omega * times[k]);
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
    end
    residual_pts = worst;
  endtask

  // ----------------------------------------------------------------------------
  // One tone: settle, then a whole number of tone periods in the samples
  // ----------------------------------------------------------------------------

  real worst_residual = 0.0;

  task automatic modulation(input real frequency, output real amplitude_pts, output logic good);
    real seen, residual;
    int  cycles, periods;
    seen      = aliased(frequency);
    if (seen < f_lock / 4096.0)
      $fatal(1, "model: %g Hz folds onto DC at %g Hz lock", frequency, f_lock);
    cycles    = $rtoi($ceil(FIT_PERIODS * seen / f_lock));
    periods   = $rtoi(cycles * f_lock / seen + 0.5);
    tone      = frequency;
    settle();
    collect(periods);
    fit(seen, amplitude_pts, residual);
    if (residual > worst_residual)
      worst_residual = residual;
    good = all_locked;
    if (!all_locked)
      $display("note: model slips in the %g Hz run", frequency);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  localparam int POINTS = 27;
  real sweep [POINTS] = '{100, 150, 200, 300, 400, 500, 625, 800, 1000, 1250, 1600, 2000, 2500,
                          3150, 4000, 5000, 6300, 8000, 10000, 12500, 16000,
                          20000, 25000, 30000, 40000, 50000, 60000};

  initial begin
    real  mean, low, high, at_625, at_2500, amplitude_pts, tau1, tau2;
    logic good;
    start = 1'b0;

    f_lock  = positive("f_lock");
    r1_a    = positive("r1_a");     r1_b    = positive("r1_b");
    c1_a    = positive("c1_a");     c1_b    = positive("c1_b");
    v1_a    = positive("v1_a");     v1_b    = positive("v1_b");
    kept1_a = kept("kept1_a", r1_a);  kept1_b = kept("kept1_b", r1_b);
    r2_a    = positive("r2_a");     r2_b    = positive("r2_b");
    c2_a    = positive("c2_a");     c2_b    = positive("c2_b");
    v2_a    = positive("v2_a");     v2_b    = positive("v2_b");
    kept2_a = kept("kept2_a", r2_a);  kept2_b = kept("kept2_b", r2_b);
    q_rep   = positive("q_rep");
    k1      = positive("k1");       k2      = positive("k2");
    i_gm    = number("i_gm", 1'b1, 0.0);
    g       = number("g", 1'b1, 0.0);
    amplitude = number("amplitude", 1'b0, 0.02);
    tone      = 0.0;

    #1 start = 1'b1;
    if (!(model.i_ch1 > 0.0))
      $fatal(1, "model: ILO1 has no charging current (k1 I_REP %g A, transconductor %g A)",
             k1 * model.i_rep, i_gm);

    // derived figures
    // an edge error shrinks by kept / (1 + r) each half period
    tau1 = 1.0 / (f_lock * ($ln((1.0 + r1_a) / kept1_a) + $ln((1.0 + r1_b) / kept1_b)));
    tau2 = 1.0 / (f_lock * ($ln((1.0 + r2_a) / kept2_a) + $ln((1.0 + r2_b) / kept2_b)));
    $display("i_rep_na = %.6f", model.i_rep * 1e9);
    $display("i_ch1_na = %.6f", model.i_ch1 * 1e9);
    $display("i_ch2_na = %.6f", model.i_ch2 * 1e9);
    $display("t0_ilo1_a_us = %.6f", model.t0_1[0] * 1e6);
    $display("t0_ilo1_b_us = %.6f", model.t0_1[1] * 1e6);
    $display("t0_ilo2_a_us = %.6f", model.t0_2[0] * 1e6);
    $display("t0_ilo2_b_us = %.6f", model.t0_2[1] * 1e6);
    $display("tau1_us = %.6f", tau1 * 1e6);
    $display("tau2_us = %.6f", tau2 * 1e6);

    // duty of the first lock periods, from the start mid lock range
    if ($test$plusargs("trace=")) begin
      collect($rtoi(number("trace", 1'b1, 0.0)));
      foreach (duties[k])
        $display("trace_%0d_pct = %.9f", k, duties[k]);
    end

    // static duty
    settle();
    collect(STATIC_PERIODS);
    mean = 0.0;
    low  = duties[0];
    high = duties[0];
    foreach (duties[k]) begin
      mean += duties[k] / duties.size();
      if (duties[k] < low)  low  = duties[k];
      if (duties[k] > high) high = duties[k];
    end
    if (!all_locked)
      $fatal(1, "model: the static run is not locked");
    $display("duty_pct = %.6f", mean);
    $display("spread_pts = %.6g", high - low);

    // one tone, or the whole response
    if ($test$plusargs("sweep")) begin
      for (int i = 0; i < POINTS; i++) begin
        modulation(sweep[i], amplitude_pts, good);
        if (!good)
          $fatal(1, "model: not locked with the %g Hz tone", sweep[i]);
        $display("mod_%0dhz_pts = %.6g", $rtoi(sweep[i]), amplitude_pts);
        $display("seen_%0dhz_hz = %.6g", $rtoi(sweep[i]), aliased(sweep[i]));
        if (sweep[i] == 625.0)  at_625  = amplitude_pts;
        if (sweep[i] == 2500.0) at_2500 = amplitude_pts;
      end
      $display("selectivity_db = %.6f", 20.0 * $log10(at_2500 / at_625));
      $display("fit_residual_pts = %.6g", worst_residual);
    end else if ($test$plusargs("freq=")) begin
      modulation(number("freq", 1'b1, 0.0), amplitude_pts, good);
      if (!good)
        $fatal(1, "model: not locked with the tone");
      $display("mod_pts = %.6g", amplitude_pts);
      $display("fit_residual_pts = %.6g", worst_residual);
    end
    $finish;
  end

endmodule
