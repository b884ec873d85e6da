// ==============================================================================
// tobilo_model.sv   real-number model of the Tobilo tone channel
// ==============================================================================

`timescale 1ns / 1fs

module tobilo_model (
  input  real  f_lock,
  // ILO1 sides A and B
  input  real  r1_a,    r1_b,      // C_INJ over the whole C_L node
  input  real  c1_a,    c1_b,      // C_L node, F
  input  real  v1_a,    v1_b,      // V_INV, V
  input  real  kept1_a, kept1_b,   // share of the C_L charge kept as C_INJ lets go, effective
  // ILO2 sides A and B
  input  real  r2_a,    r2_b,
  input  real  c2_a,    c2_b,
  input  real  v2_a,    v2_b,
  input  real  kept2_a, kept2_b,
  // centring loop and bias
  input  real  q_rep,              // replica charge to trip, C
  input  real  k1,      k2,        // ILO1 and ILO2 masters over the replica master
  input  real  i_gm,               // transconductor sink from I_CH1 at zero input, A
  input  real  g,                  // transconductor gain, share of I_CH1 per V
  input  real  v_in,               // IN - INREF, V
  input  logic start,
  output real  duty_pct,           // XOR duty of the last lock period
  output real  duty_time,          // middle of that lock period, s
  output logic period_done,        // toggles once a lock period
  output logic locked              // every edge of that period inside its lock phase
);

  localparam int SUBSTEPS = 16;

  // ----------------------------------------------------------------------------
  // Centring loop fixed point and charging currents
  // ----------------------------------------------------------------------------
  // The loop ramps replica side A from a LOCK fall and side B from A's trip, and
  // holds B's trip on the next LOCK fall, so each side trips in one half period.

  real t_half, i_rep, i_ch1, i_ch2;
  real t0_1 [2], t0_2 [2];
  real r_1 [2], r_2 [2], kept_1 [2], kept_2 [2];

  always @* begin
    t_half = 0.5 / f_lock;
    i_rep  = q_rep / t_half;
    i_ch1  = k1 * i_rep - i_gm;
    i_ch2  = k2 * i_rep;

    // free-running half period of each side, T0 = C_node V_INV / I
    t0_1[0] = c1_a * v1_a / i_ch1;
    t0_1[1] = c1_b * v1_b / i_ch1;
    t0_2[0] = c2_a * v2_a / i_ch2;
    t0_2[1] = c2_b * v2_b / i_ch2;

    r_1[0] = r1_a;  r_1[1] = r1_b;  kept_1[0] = kept1_a;  kept_1[1] = kept1_b;
    r_2[0] = r2_a;  r_2[1] = r2_b;  kept_2[0] = kept2_a;  kept_2[1] = kept2_b;
  end

  // ----------------------------------------------------------------------------
  // Edge recursion of one side
  // ----------------------------------------------------------------------------
  // x is the time by which the edge that starts the side leads the fall of its
  // lock phase. While the phase is high the side charges at I/(C_L + C_INJ),
  // after it at I/C_L, so it trips t0 - kept x / (1 + r) after the fall:
  //   x(n+1) = (1 - beta) x(n) + B,  1 - beta = kept / (1 + r),  B = T_half - t0
  // high is the length of the lock phase and next the lock half period after
  // the fall. A lead outside 0 to high, or a trip before the fall, is a slip,
  // and the side's charge is then followed through each segment.

  function automatic real lead_next(input real x, input real high, input real next,
                                    input real t0, input real r, input real kept);
    if (x < 0.0)                       // starts after its phase falls
      return x + next - t0;
    if (x - high >= t0)                // trips before its phase rises
      return x + next - t0;
    if (x / (1.0 + r) >= t0)           // trips inside its phase
      return x + next - t0 * (1.0 + r);

    // A start before the phase rises shares its charge with the empty C_INJ
    // as it lands, which gives the same trip as a start at x inside it.
    return kept / (1.0 + r) * x + next - t0;
  endfunction

  function automatic logic in_lock(input real x, input real high, input real t0, input real r);
    return x >= 0.0 && x <= high && x / (1.0 + r) < t0;
  endfunction

  // ----------------------------------------------------------------------------
  // One step per half lock period
  // ----------------------------------------------------------------------------
  // Step n ends at the LOCK edge e(n); at even n LOCK falls. ILO1's edge o1(n)
  // leads e(n) by x1(n), and ILO1 side A starts at its even edges (Q1 rises).
  // ILO2's lock signal is Q1: its edge o2(n) leads o1(n) by x2(n), and the XOR
  // is high from o1(n-1) to o2(n).

  real  x1, x2, lag_prev, lag, edge1_prev, edge1, window_start;
  real  v_sum, v_mean, t0_now, h1_prev, h1;
  logic lock1, lock2, lock_prev;
  int   n, side;

  initial begin
    period_done = 1'b0;
    locked      = 1'b0;
    duty_pct    = 50.0;
    duty_time   = 0.0;
    @(posedge start);

    // start mid lock range, as if ILO1's last half period were T_half
    n          = 0;
    x1         = t_half / 2.0;
    x2         = t_half / 2.0;
    edge1      = $realtime * 1e-9 + t_half - x1;
    h1         = t_half;
    lag        = t_half / 2.0;
    lock_prev  = 1'b1;

    forever begin
      // The charging side integrates the input; its mean over the last half
      // period stands for it, one half period late.
      v_sum = 0.0;
      repeat (SUBSTEPS) begin
        #(t_half * 1e9 / (2 * SUBSTEPS));
        v_sum = v_sum + v_in;
        #(t_half * 1e9 / (2 * SUBSTEPS));
      end
      v_mean = v_sum / SUBSTEPS;
      n      = n + 1;
      side   = (n % 2 == 0) ? 0 : 1;

      // ILO1, locked to LOCK; the transconductor steps its charging current
      t0_now     = t0_1[side] / (1.0 + g * v_mean);
      lock1      = in_lock(x1, t_half, t0_now, r_1[side]);
      x1         = lead_next(x1, t_half, t_half, t0_now, r_1[side], kept_1[side]);
      edge1_prev = edge1;
      edge1      = $realtime * 1e-9 + t_half - x1;
      h1_prev    = h1;
      h1         = edge1 - edge1_prev;

      // ILO2, locked to Q1: its lock phase is the last ILO1 half period, and
      // the half period after the fall is the one that ILO1 has just set
      side       = (n % 2 == 0) ? 1 : 0;
      lock2      = in_lock(x2, h1_prev, t0_2[side], r_2[side]);
      x2         = lead_next(x2, h1_prev, h1, t0_2[side], r_2[side], kept_2[side]);
      lag_prev   = lag;
      lag        = h1 - x2;

      // duty over one Q1 period, from a Q1 rise to the next
      if (n % 2 == 1) begin
        window_start = edge1_prev - h1_prev;
        duty_pct     = 100.0 * (lag_prev + lag) / (edge1 - window_start);
        duty_time    = (window_start + edge1) / 2.0;
        locked       = lock1 && lock2 && lock_prev;
        period_done  = ~period_done;
      end
      lock_prev = lock1 && lock2;
    end
  end

endmodule
