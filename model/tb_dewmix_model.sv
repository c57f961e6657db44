`timescale 1ps/1fs

// Self-checking testbench of dewmix_model: conversion gain, I/Q balance, two-tone IIP3, and each
// branch's gain and phase at both tones (the coupler stage's, when it is on).
module tb_dewmix_model;

  `include "dewmix_model_params.svh"

  localparam real PI   = 3.14159265358979323846;
  localparam real TS   = 1.0 / (64.0 * 30.0e9);
  localparam real F_LO = 30.0e9;
  localparam real F_1  = 30.1e9;
  localparam real F_2  = 30.11e9;
  localparam real F_IF = 100.0e6;
  localparam real R0   = 50.0;

  // 0 dBm into 50 ohm, though the model switches on the LO sign alone
  localparam real A_LO      = 0.31622776601683794;

  // Stated levels, available power a tone. The two tones sit low so that even a strongly
  // compressing parameter set leaves its fundamentals nearly whole. +one_dbm_x10 and
  // +two_dbm_x10 (tenths of a dBm) move them for level sweeps.
  real p_one_dbm = -30.0;
  real p_two_dbm = -35.0;

  // Settle for twelve time constants of the coupling high-pass, whose start-up step is the
  // slowest part, and at least 100 ns; then measure 100 ns (1920 samples a nanosecond). Twelve
  // leave the empty bins 60 dB under IM3 on the model bench's tt set (F_HP 14.6 MHz) and more
  // at a lower corner, where the step starts smaller; the check needs 30 dB.
  // +settle_ns=N sets the settling time instead.
  localparam real SETTLE_TAUS   = 12.0;
  localparam real SETTLE_MIN_NS = 100.0;
  localparam int  N_WINDOW      = 100 * 1920;
  int  n_settle, settle_arg;
  real settle_ns;

  localparam real CG_TOL_DB    = 0.05;
  localparam real IIP3_TOL_DB  = 0.05;
  localparam real IQ_TOL_DB    = 0.01;
  localparam real PHASE_TOL    = 0.05;
  localparam real BRANCH_TOL_DB  = 0.001;
  localparam real BRANCH_TOL_DEG = 0.01;
  localparam real FLOOR_MIN_DB = 30.0;

  logic clk;
  real  rf_one, rf_one_q, rf_two, rf_two_q, lo_i, lo_q;
  real  pin_one, rf_i_one, rf_q_one, if_i_one, if_q_one;
  real  pin_two, rf_i_two, rf_q_two, if_i_two, if_q_two;

  dewmix_model #(
    .TS(TS), .T_IN(P_T_IN), .A1(P_A1), .A3(P_A3), .ETA(P_ETA), .GQ(P_GQ),
    .PHQ_DEG(P_PHQ_DEG), .F_HP(P_F_HP), .F_P(P_F_P), .ZT(P_ZT), .G_BUF(P_G_BUF),
    .COUPLER(P_COUPLER), .G_TI(P_G_TI), .PH_TI_DEG(P_PH_TI_DEG), .G_TQ(P_G_TQ),
    .PH_TQ_DEG(P_PH_TQ_DEG)
  ) one_tone (
    .clk(clk), .rf_inc(rf_one), .rf_inc_q(rf_one_q), .lo_i(lo_i), .lo_q(lo_q),
    .rf_pin(pin_one), .rf_i(rf_i_one), .rf_q(rf_q_one), .if_i(if_i_one), .if_q(if_q_one)
  );

  dewmix_model #(
    .TS(TS), .T_IN(P_T_IN), .A1(P_A1), .A3(P_A3), .ETA(P_ETA), .GQ(P_GQ),
    .PHQ_DEG(P_PHQ_DEG), .F_HP(P_F_HP), .F_P(P_F_P), .ZT(P_ZT), .G_BUF(P_G_BUF),
    .COUPLER(P_COUPLER), .G_TI(P_G_TI), .PH_TI_DEG(P_PH_TI_DEG), .G_TQ(P_G_TQ),
    .PH_TQ_DEG(P_PH_TQ_DEG)
  ) two_tone (
    .clk(clk), .rf_inc(rf_two), .rf_inc_q(rf_two_q), .lo_i(lo_i), .lo_q(lo_q),
    .rf_pin(pin_two), .rf_i(rf_i_two), .rf_q(rf_q_two), .if_i(if_i_two), .if_q(if_q_two)
  );

  // what each transconductor takes per volt of incident wave, its phase, and Q's IF against I's
  localparam real G_I    = (P_COUPLER != 0) ? P_G_TI : P_T_IN;
  localparam real G_Q    = (P_COUPLER != 0) ? P_G_TQ : P_T_IN;
  localparam real TH_I   = (P_COUPLER != 0) ? P_PH_TI_DEG : 0.0;
  localparam real TH_Q   = (P_COUPLER != 0) ? P_PH_TQ_DEG + P_PHQ_DEG : 0.0;
  localparam real IQ_DEG = (P_COUPLER != 0) ? TH_Q - TH_I : 90.0 + P_PHQ_DEG;

  int  n, failures, tenths;
  real t, a_one, a_two, power;
  real c_lo, s_lo, c_1, s_1, c_2, s_2;
  real c_80, s_80, c_90, s_90, c_100, s_100, c_110, s_110, c_120, s_120, c_130, s_130;

  // single-bin DFT sums, cosine and sine parts (real variables start at 0.0)
  real pin_c, pin_s, i_c, i_s, q_c, q_s;
  real pin_1_c, pin_1_s, pin_2_c, pin_2_s;
  real rf_i_1_c, rf_i_1_s, rf_i_2_c, rf_i_2_s, rf_q_1_c, rf_q_1_s, rf_q_2_c, rf_q_2_s;
  real i_80_c, i_80_s, i_90_c, i_90_s, i_100_c, i_100_s;
  real i_110_c, i_110_s, i_120_c, i_120_s, i_130_c, i_130_s;
  real q_80_c, q_80_s, q_90_c, q_90_s, q_100_c, q_100_s;
  real q_110_c, q_110_s, q_120_c, q_120_s, q_130_c, q_130_s;

  real cg_i, cg_q, cg_expect, cg_q_expect, iq_gain, q_minus_i, phase_err;
  real p_1, p_2, im3_lo_i, im3_hi_i, im3_lo_q, im3_hi_q;
  real iip3_lo_i, iip3_hi_i, iip3_lo_q, iip3_hi_q, iip3, iip3_expect, iip3_level;
  real h_hp, h_p, chain, margin_i, margin_q;
  real gain_i_1, gain_i_2, gain_q_1, gain_q_2, deg_i_1, deg_i_2, deg_q_1, deg_q_2;

  function automatic real dbm_to_amplitude(input real p_dbm);
    return $sqrt(2.0 * R0 * 1.0e-3 * $pow(10.0, p_dbm / 10.0));
  endfunction

  function automatic real available_dbm(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * R0 * 1.0e-3));
  endfunction

  function automatic real magnitude(input real c, input real s);
    return 2.0 * $sqrt(c * c + s * s) / N_WINDOW;
  endfunction

  function automatic real phase_deg(input real c, input real s);
    return $atan2(-s, c) * 180.0 / PI;
  endfunction

  function automatic real wrap_deg(input real x);
    return x - 360.0 * $floor((x + 180.0) / 360.0);
  endfunction

  // magnitude of the IF chain's two first-order sections at f
  function automatic real chain_shape(input real f);
    return (f / P_F_HP) / $sqrt(1.0 + (f / P_F_HP) * (f / P_F_HP)) / $sqrt(1.0 + (f / P_F_P) * (f / P_F_P));
  endfunction

  // What the cubic gives at the stated level for a branch whose transconductor takes g volts per
  // volt of incident wave: each fundamental compressed by (9/4) A3 a^2, each product (3/4) A3 a^3,
  // and the chain's slope between a product and its fundamental.
  function automatic real iip3_at_level(input real g);
    real a_pin, fundamental, product;
    a_pin       = g * a_two;
    fundamental = absolute(P_A1 + 2.25 * P_A3 * a_pin * a_pin);
    product     = 0.75 * absolute(P_A3) * a_pin * a_pin;
    return smaller(
        p_two_dbm + 10.0 * $log10(fundamental * chain_shape(100.0e6) / (product * chain_shape(90.0e6))),
        p_two_dbm + 10.0 * $log10(fundamental * chain_shape(110.0e6) / (product * chain_shape(120.0e6))));
  endfunction

  function automatic real db20(input real x);
    return 20.0 * $log10(x);
  endfunction

  function automatic real absolute(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic bit finite(input real x);
    return !(x != x) && x <= 1.0e30 && x >= -1.0e30;
  endfunction

  task automatic report_sample(input real x, input string name);
    if (!finite(x))
      $display("FAIL: %s is not finite at sample %0d (%g)", name, n, x);
  endtask

  // A NaN fails every comparison, so each check passes only on a comparison that holds.
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("FAIL: %s", what);
      failures = failures + 1;
    end
  endtask

  initial begin
    clk      = 1'b0;
    failures = 0;
    if ($value$plusargs("one_dbm_x10=%d", tenths))
      p_one_dbm = tenths / 10.0;
    if ($value$plusargs("two_dbm_x10=%d", tenths))
      p_two_dbm = tenths / 10.0;
    a_one    = dbm_to_amplitude(p_one_dbm);
    a_two    = dbm_to_amplitude(p_two_dbm);
    settle_ns = larger(SETTLE_TAUS * 1.0e9 / (2.0 * PI * P_F_HP), SETTLE_MIN_NS);
    if ($value$plusargs("settle_ns=%d", settle_arg))
      settle_ns = settle_arg;
    n_settle = $rtoi(settle_ns * 1920.0);

    for (n = 0; n < n_settle + N_WINDOW; n = n + 1) begin
      // The quarter-sample offset keeps every LO zero crossing off a sample.
      t    = (n + 0.25) * TS;
      c_lo = $cos(2.0 * PI * F_LO * t);
      s_lo = $sin(2.0 * PI * F_LO * t);
      c_1  = $cos(2.0 * PI * F_1 * t);
      s_1  = $sin(2.0 * PI * F_1 * t);
      c_2  = $cos(2.0 * PI * F_2 * t);
      s_2  = $sin(2.0 * PI * F_2 * t);

      // one LO for both quads with the coupler
      lo_i     = A_LO * c_lo;
      lo_q     = (P_COUPLER != 0) ? A_LO * c_lo : A_LO * s_lo;
      rf_one   = a_one * c_1;
      rf_one_q = a_one * s_1;
      rf_two   = a_two * (c_1 + c_2);
      rf_two_q = a_two * (s_1 + s_2);

      #1 clk = 1'b1;
      #1 clk = 1'b0;

      // One sum of squares carries any NaN, infinity or value above 1e30 of the ten outputs.
      power = pin_one * pin_one + rf_i_one * rf_i_one + rf_q_one * rf_q_one
            + if_i_one * if_i_one + if_q_one * if_q_one
            + pin_two * pin_two + rf_i_two * rf_i_two + rf_q_two * rf_q_two
            + if_i_two * if_i_two + if_q_two * if_q_two;
      if (power != power || !(power <= 1.0e60)) begin
        report_sample(pin_one, "rf_pin (one tone)");
        report_sample(rf_i_one, "rf_i (one tone)");
        report_sample(rf_q_one, "rf_q (one tone)");
        report_sample(if_i_one, "if_i (one tone)");
        report_sample(if_q_one, "if_q (one tone)");
        report_sample(pin_two, "rf_pin (two tones)");
        report_sample(rf_i_two, "rf_i (two tones)");
        report_sample(rf_q_two, "rf_q (two tones)");
        report_sample(if_i_two, "if_i (two tones)");
        report_sample(if_q_two, "if_q (two tones)");
        if (!(finite(pin_one) && finite(rf_i_one) && finite(rf_q_one) && finite(if_i_one)
              && finite(if_q_one) && finite(pin_two) && finite(rf_i_two) && finite(rf_q_two)
              && finite(if_i_two) && finite(if_q_two)))
          $fatal(1, "tb_dewmix_model: model output not finite");
      end

      // 80 and 130 MHz hold nothing: every product of the tones, the LO and the sample rate
      // lies 90 to 120 or 300 to 330 MHz from a multiple of 30 GHz. A bin off the 10 MHz grid
      // of the 100 ns window would catch leakage of the tones instead.
      if (n >= n_settle) begin
        c_80  = $cos(2.0 * PI * 80.0e6 * t);
        s_80  = $sin(2.0 * PI * 80.0e6 * t);
        c_90  = $cos(2.0 * PI * 90.0e6 * t);
        s_90  = $sin(2.0 * PI * 90.0e6 * t);
        c_100 = $cos(2.0 * PI * 100.0e6 * t);
        s_100 = $sin(2.0 * PI * 100.0e6 * t);
        c_110 = $cos(2.0 * PI * 110.0e6 * t);
        s_110 = $sin(2.0 * PI * 110.0e6 * t);
        c_120 = $cos(2.0 * PI * 120.0e6 * t);
        s_120 = $sin(2.0 * PI * 120.0e6 * t);
        c_130 = $cos(2.0 * PI * 130.0e6 * t);
        s_130 = $sin(2.0 * PI * 130.0e6 * t);

        pin_c = pin_c + pin_one * c_1;
        pin_s = pin_s + pin_one * s_1;
        i_c   = i_c + if_i_one * c_100;
        i_s   = i_s + if_i_one * s_100;
        q_c   = q_c + if_q_one * c_100;
        q_s   = q_s + if_q_one * s_100;

        pin_1_c = pin_1_c + pin_two * c_1;
        pin_1_s = pin_1_s + pin_two * s_1;
        pin_2_c = pin_2_c + pin_two * c_2;
        pin_2_s = pin_2_s + pin_two * s_2;
        rf_i_1_c = rf_i_1_c + rf_i_two * c_1;
        rf_i_1_s = rf_i_1_s + rf_i_two * s_1;
        rf_i_2_c = rf_i_2_c + rf_i_two * c_2;
        rf_i_2_s = rf_i_2_s + rf_i_two * s_2;
        rf_q_1_c = rf_q_1_c + rf_q_two * c_1;
        rf_q_1_s = rf_q_1_s + rf_q_two * s_1;
        rf_q_2_c = rf_q_2_c + rf_q_two * c_2;
        rf_q_2_s = rf_q_2_s + rf_q_two * s_2;
        i_80_c  = i_80_c + if_i_two * c_80;
        i_80_s  = i_80_s + if_i_two * s_80;
        i_90_c  = i_90_c + if_i_two * c_90;
        i_90_s  = i_90_s + if_i_two * s_90;
        i_100_c = i_100_c + if_i_two * c_100;
        i_100_s = i_100_s + if_i_two * s_100;
        i_110_c = i_110_c + if_i_two * c_110;
        i_110_s = i_110_s + if_i_two * s_110;
        i_120_c = i_120_c + if_i_two * c_120;
        i_120_s = i_120_s + if_i_two * s_120;
        i_130_c = i_130_c + if_i_two * c_130;
        i_130_s = i_130_s + if_i_two * s_130;
        q_80_c  = q_80_c + if_q_two * c_80;
        q_80_s  = q_80_s + if_q_two * s_80;
        q_90_c  = q_90_c + if_q_two * c_90;
        q_90_s  = q_90_s + if_q_two * s_90;
        q_100_c = q_100_c + if_q_two * c_100;
        q_100_s = q_100_s + if_q_two * s_100;
        q_110_c = q_110_c + if_q_two * c_110;
        q_110_s = q_110_s + if_q_two * s_110;
        q_120_c = q_120_c + if_q_two * c_120;
        q_120_s = q_120_s + if_q_two * s_120;
        q_130_c = q_130_c + if_q_two * c_130;
        q_130_s = q_130_s + if_q_two * s_130;
      end
    end

    // gain and I/Q balance, single tone
    cg_i      = db20(magnitude(i_c, i_s) / magnitude(pin_c, pin_s));
    cg_q      = db20(magnitude(q_c, q_s) / magnitude(pin_c, pin_s));
    iq_gain   = cg_q - cg_i;
    q_minus_i = wrap_deg(phase_deg(q_c, q_s) - phase_deg(i_c, i_s));
    phase_err = absolute(wrap_deg(q_minus_i - 90.0));

    h_hp        = 1.0 / $sqrt(1.0 + (P_F_HP / F_IF) * (P_F_HP / F_IF));
    h_p         = 1.0 / $sqrt(1.0 + (F_IF / P_F_P) * (F_IF / P_F_P));
    chain       = P_A1 * P_ETA * (2.0 / PI) * P_ZT * P_G_BUF * h_hp * h_p;
    cg_expect   = db20(absolute(G_I / P_T_IN * chain
                                * (1.0 + 0.75 * (P_A3 / P_A1) * (G_I * a_one) * (G_I * a_one))));
    cg_q_expect = db20(absolute(G_Q / P_T_IN * P_GQ * chain
                                * (1.0 + 0.75 * (P_A3 / P_A1) * (G_Q * a_one) * (G_Q * a_one))));

    // each branch at both tones, against the incident wave
    gain_i_1 = db20(magnitude(rf_i_1_c, rf_i_1_s) / a_two);
    gain_i_2 = db20(magnitude(rf_i_2_c, rf_i_2_s) / a_two);
    gain_q_1 = db20(magnitude(rf_q_1_c, rf_q_1_s) / a_two);
    gain_q_2 = db20(magnitude(rf_q_2_c, rf_q_2_s) / a_two);
    deg_i_1  = phase_deg(rf_i_1_c, rf_i_1_s);
    deg_i_2  = phase_deg(rf_i_2_c, rf_i_2_s);
    deg_q_1  = phase_deg(rf_q_1_c, rf_q_1_s);
    deg_q_2  = phase_deg(rf_q_2_c, rf_q_2_s);

    // two tones, each IM3 product against its neighbouring fundamental
    p_1       = available_dbm(magnitude(pin_1_c, pin_1_s) / P_T_IN);
    p_2       = available_dbm(magnitude(pin_2_c, pin_2_s) / P_T_IN);
    im3_lo_i  = db20(magnitude(i_90_c, i_90_s) / magnitude(i_100_c, i_100_s));
    im3_hi_i  = db20(magnitude(i_120_c, i_120_s) / magnitude(i_110_c, i_110_s));
    im3_lo_q  = db20(magnitude(q_90_c, q_90_s) / magnitude(q_100_c, q_100_s));
    im3_hi_q  = db20(magnitude(q_120_c, q_120_s) / magnitude(q_110_c, q_110_s));
    iip3_lo_i = p_1 - im3_lo_i / 2.0;
    iip3_hi_i = p_2 - im3_hi_i / 2.0;
    iip3_lo_q = p_1 - im3_lo_q / 2.0;
    iip3_hi_q = p_2 - im3_hi_q / 2.0;
    iip3      = smaller(smaller(iip3_lo_i, iip3_hi_i), smaller(iip3_lo_q, iip3_hi_q));
    iip3_expect = available_dbm($sqrt(4.0 / 3.0 * absolute(P_A1 / P_A3)) / larger(G_I, G_Q));
    iip3_level  = smaller(iip3_at_level(G_I), iip3_at_level(G_Q));

    // IM3 above the empty bins
    margin_i = db20(smaller(magnitude(i_90_c, i_90_s), magnitude(i_120_c, i_120_s))
                    / larger(magnitude(i_80_c, i_80_s), magnitude(i_130_c, i_130_s)));
    margin_q = db20(smaller(magnitude(q_90_c, q_90_s), magnitude(q_120_c, q_120_s))
                    / larger(magnitude(q_80_c, q_80_s), magnitude(q_130_c, q_130_s)));

    $display("cg_i_db = %.4f", cg_i);
    $display("cg_q_db = %.4f", cg_q);
    $display("cg_expect_db = %.4f", cg_expect);
    $display("cg_q_expect_db = %.4f", cg_q_expect);
    $display("iq_gain_db = %.4f", iq_gain);
    $display("q_minus_i_deg = %.4f", q_minus_i);
    $display("phase_err_deg = %.4f", phase_err);
    $display("im3_lo_i_dbc = %.4f", im3_lo_i);
    $display("im3_hi_i_dbc = %.4f", im3_hi_i);
    $display("im3_lo_q_dbc = %.4f", im3_lo_q);
    $display("im3_hi_q_dbc = %.4f", im3_hi_q);
    $display("iip3_dbm = %.4f", iip3);
    $display("iip3_expect_dbm = %.4f", iip3_expect);
    $display("iip3_level_dbm = %.4f", iip3_level);
    $display("p_one_dbm = %.4f", p_one_dbm);
    $display("p_two_dbm = %.4f", p_two_dbm);
    $display("out_one_dbv = %.4f", db20(magnitude(i_c, i_s)));
    $display("fund_two_dbv = %.4f", db20(magnitude(i_100_c, i_100_s)));
    $display("im3_two_dbv = %.4f", db20(magnitude(i_90_c, i_90_s)));
    $display("rf_i_gain_db = %.4f", gain_i_1);
    $display("rf_q_gain_db = %.4f", gain_q_1);
    $display("rf_i_deg_f1 = %.4f", deg_i_1);
    $display("rf_i_deg_f2 = %.4f", deg_i_2);
    $display("rf_q_deg_f1 = %.4f", deg_q_1);
    $display("rf_q_deg_f2 = %.4f", deg_q_2);
    $display("IM3 above the empty bins: %.1f dB (I), %.1f dB (Q)", margin_i, margin_q);
    $display("settled for %.1f ns", settle_ns);

    check(absolute(cg_i - cg_expect) <= CG_TOL_DB,
          $sformatf("cg_i_db %.4f is more than %.2f dB from %.4f", cg_i, CG_TOL_DB, cg_expect));
    check(absolute(cg_q - cg_q_expect) <= CG_TOL_DB,
          $sformatf("cg_q_db %.4f is more than %.2f dB from %.4f", cg_q, CG_TOL_DB, cg_q_expect));
    check(absolute(iq_gain - (cg_q_expect - cg_expect)) <= IQ_TOL_DB,
          $sformatf("iq_gain_db %.4f is more than %.2f dB from %.4f",
                    iq_gain, IQ_TOL_DB, cg_q_expect - cg_expect));
    check(absolute(wrap_deg(q_minus_i - IQ_DEG)) <= PHASE_TOL,
          $sformatf("q_minus_i_deg %.4f is more than %.2f deg from %.4f",
                    q_minus_i, PHASE_TOL, IQ_DEG));
    check(absolute(gain_i_1 - db20(G_I)) <= BRANCH_TOL_DB
            && absolute(gain_i_2 - db20(G_I)) <= BRANCH_TOL_DB,
          $sformatf("the I branch reads %.4f and %.4f dB at the two tones, not %.4f",
                    gain_i_1, gain_i_2, db20(G_I)));
    check(absolute(gain_q_1 - db20(G_Q)) <= BRANCH_TOL_DB
            && absolute(gain_q_2 - db20(G_Q)) <= BRANCH_TOL_DB,
          $sformatf("the Q branch reads %.4f and %.4f dB at the two tones, not %.4f",
                    gain_q_1, gain_q_2, db20(G_Q)));
    check(absolute(wrap_deg(deg_i_1 - TH_I)) <= BRANCH_TOL_DEG
            && absolute(wrap_deg(deg_i_2 - TH_I)) <= BRANCH_TOL_DEG,
          $sformatf("the I branch turns %.4f and %.4f deg at the two tones, not %.4f",
                    deg_i_1, deg_i_2, TH_I));
    check(absolute(wrap_deg(deg_q_1 - TH_Q)) <= BRANCH_TOL_DEG
            && absolute(wrap_deg(deg_q_2 - TH_Q)) <= BRANCH_TOL_DEG,
          $sformatf("the Q branch turns %.4f and %.4f deg at the two tones, not %.4f",
                    deg_q_1, deg_q_2, TH_Q));
    check(margin_i >= FLOOR_MIN_DB && margin_q >= FLOOR_MIN_DB,
          $sformatf("IM3 only %.1f dB (I) and %.1f dB (Q) above the empty bins, %.0f dB needed",
                    margin_i, margin_q, FLOOR_MIN_DB));
    check(absolute(iip3 - iip3_level) <= IIP3_TOL_DB,
          $sformatf("iip3_dbm %.4f is more than %.2f dB from %.4f",
                    iip3, IIP3_TOL_DB, iip3_level));

    if (failures != 0)
      $fatal(1, "tb_dewmix_model: %0d check(s) failed", failures);
    $display("tb_dewmix_model: PASS");
    $finish;
  end

endmodule
