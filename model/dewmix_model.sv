`timescale 1ps/1fs

// Sampled passband model of one dewmix channel pair, one sample per rising edge of clk.
// The incident wave sets the RF pin voltage and, in the quadrature-RF mode, the coupler hands each
// transconductor its own share of it, turned by its branch's phase. A cubic transconductor turns
// that voltage into current, and each quad multiplies the current by the sign of its own LO,
// averaged over the sample interval so that the switching instant keeps sub-sample resolution.
// Each quad current then passes the coupling high-pass, the IF pole and the transimpedance of its
// IF amplifier and buffer.
module dewmix_model #(
  // Defaults: the typical set (tt) that the model bench wrote from the extracted core; the
  // bench passes each corner's own set.
  parameter real TS      = 1.0 / (64.0 * 30.0e9),  // sample period, s
  parameter real T_IN    = 1.0138,     // pin voltage per volt of incident wave
  parameter real A1      = 9.115e-3,   // transconductor, S
  parameter real A3      = -2.493e-2,  // its cubic term, A/V^3
  parameter real ETA     = 0.9212,     // quad efficiency against an ideal sign switch
  parameter real GQ      = 0.9997,     // Q branch gain against I
  parameter real PHQ_DEG = -0.0185,    // Q branch phase error, deg
  parameter real F_HP    = 14.64e6,    // coupling high-pass, Hz
  parameter real F_P     = 6.654e9,    // IF pole, Hz
  parameter real ZT      = 953.0,      // IF amplifier transimpedance, ohm
  parameter real G_BUF   = 0.9381,     // buffer gain

  // coupler stage, off in the dewmix mode, where both transconductors sit on the pin
  parameter int  COUPLER   = 0,
  parameter real G_TI      = 1.0,      // TI's voltage per volt of incident wave
  parameter real PH_TI_DEG = 0.0,      // and its phase, deg
  parameter real G_TQ      = 1.0,      // the same for TQ
  parameter real PH_TQ_DEG = 90.0
) (
  input  logic clk,
  input  real  rf_inc,
  input  real  rf_inc_q,  // quadrature companion of rf_inc: each tone 90 deg later (sin for cos)
  input  real  lo_i,
  input  real  lo_q,
  output real  rf_pin,
  output real  rf_i,      // RF at each transconductor
  output real  rf_q,
  output real  if_i,
  output real  if_q
);

  localparam real PI      = 3.14159265358979323846;

  // With the coupler both quads share one LO, which has no companion to turn it by, so the Q
  // branch's phase error turns its RF instead. Either gives the IF the same phase.
  localparam real PHI     = (COUPLER != 0) ? 0.0 : PHQ_DEG * PI / 180.0;
  localparam real COS_PHI = $cos(PHI);
  localparam real SIN_PHI = $sin(PHI);
  localparam real TH_I    = PH_TI_DEG * PI / 180.0;
  localparam real TH_Q    = (PH_TQ_DEG + PHQ_DEG) * PI / 180.0;
  localparam real COS_I   = $cos(TH_I);
  localparam real SIN_I   = $sin(TH_I);
  localparam real COS_Q   = $cos(TH_Q);
  localparam real SIN_Q   = $sin(TH_Q);
  localparam real A_HP    = 1.0 / (1.0 + 2.0 * PI * F_HP * TS);
  localparam real B_P     = 1.0 - $exp(-2.0 * PI * F_P * TS);

  // Mean of sign(lo) over the last sample interval, with lo linear between its two samples.
  function real switch_mean(input real lo_last, input real lo_now);
    real fraction;
    if ((lo_last >= 0.0) == (lo_now >= 0.0))
      return (lo_now >= 0.0) ? 1.0 : -1.0;
    fraction = lo_last / (lo_last - lo_now);
    return ((lo_now >= 0.0) ? 1.0 : -1.0) * (1.0 - 2.0 * fraction);
  endfunction

  function real transconductor(input real v);
    return A1 * v + A3 * v * v * v;
  endfunction

  real pin, v_i, v_q, i_rf_i, i_rf_q, lo_q_rot, s_i, s_q, i_quad_i, i_quad_q;

  // sample state, 0.0 at start as every real variable
  real lo_i_last, lo_q_last, x_i_last, x_q_last, hp_i, hp_q, lp_i, lp_q;

  always @(posedge clk) begin
    // pin, and the coupler's branch k: v_k = G_Tk (cos th_k rf_inc - sin th_k rf_inc_q)
    pin = T_IN * rf_inc;
    if (COUPLER != 0) begin
      v_i = G_TI * (COS_I * rf_inc - SIN_I * rf_inc_q);
      v_q = G_TQ * (COS_Q * rf_inc - SIN_Q * rf_inc_q);
    end else begin
      v_i = pin;
      v_q = pin;
    end

    // transconductors
    i_rf_i = transconductor(v_i);
    i_rf_q = transconductor(v_q);

    // Q phase error as a rotation of its LO
    lo_q_rot = lo_q * COS_PHI - lo_i * SIN_PHI;

    // quads
    s_i       = switch_mean(lo_i_last, lo_i);
    s_q       = switch_mean(lo_q_last, lo_q_rot);
    lo_i_last = lo_i;
    lo_q_last = lo_q_rot;
    i_quad_i  = ETA * s_i * i_rf_i;
    i_quad_q  = GQ * ETA * s_q * i_rf_q;

    // coupling high-pass
    hp_i     = A_HP * (hp_i + i_quad_i - x_i_last);
    hp_q     = A_HP * (hp_q + i_quad_q - x_q_last);
    x_i_last = i_quad_i;
    x_q_last = i_quad_q;

    // IF pole
    lp_i = lp_i + B_P * (hp_i - lp_i);
    lp_q = lp_q + B_P * (hp_q - lp_q);

    rf_pin <= pin;
    rf_i   <= v_i;
    rf_q   <= v_q;
    if_i   <= G_BUF * ZT * lp_i;
    if_q   <= G_BUF * ZT * lp_q;
  end

endmodule
