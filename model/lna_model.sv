// ----------------------------------------------------------------------------
// lna_model.sv    Real-number behavioural model of the wideband LNA
// ----------------------------------------------------------------------------
// The input is the differential EMF of a 100 ohm balanced source and the
// output the differential voltage on the mixer pair, so a1 is the gain from
// the source that the datasheet gives. One sample every STEP_PS:
//
//   e  = x + n                                 n: excess noise, (F - 1) 4 k T0 Rs
//   u  = HP(e)                                 first order, corner F_HIGHPASS_HZ
//   s  = ENV(u^2)                              first order, corner F_ENVELOPE_HZ
//   v  = a1 u + a3i u^3 + a3q D(u^3) + m3i u s + m3q D(u s)
//          + a5i u^5 + a5q D(u^5)
//   y  = LP(v)                                 second order, F_POLE_HZ and Q_POLE
//
// D(w) = (1 / w0) dw/dt, w0 = 2 pi F_QUADRATURE_HZ, is the quadrature branch:
// it turns a term 90 degrees at 1.85 GHz, so that a3 = a3i + j a3q and
// a5 = a5i + j a5q are complex there. The envelope term m3 = m3i + j m3q
// is third order with memory: the slow part of u^2 returns through the bias
// networks, and its phase at the tone spacing splits the two IM3 lines by
// more than the quadrature branch can. Each PD mode has its own a1, a3, m3,
// a5 and NF; the poles and the envelope corner are shared. The terms of each
// corner come from the model bench, as a macro of parameter overrides in
// model/terms/CORNER.svh.

`timescale 1ps/1fs

module lna_model #(
  // ------------------------------------------------------------------------
  // Terms, PD on
  // ------------------------------------------------------------------------
  parameter real GAIN_ON        = 0.0,    // a1, V/V from the EMF
  parameter real A3I_ON         = 0.0,    // V/V^3
  parameter real A3Q_ON         = 0.0,    // V/V^3
  parameter real M3I_ON         = 0.0,    // V/V^3
  parameter real M3Q_ON         = 0.0,    // V/V^3
  parameter real A5I_ON         = 0.0,    // V/V^5
  parameter real A5Q_ON         = 0.0,    // V/V^5
  parameter real NF_ON_DB       = 0.0,

  // ------------------------------------------------------------------------
  // Terms, PD off
  // ------------------------------------------------------------------------
  parameter real GAIN_OFF       = 0.0,
  parameter real A3I_OFF        = 0.0,
  parameter real A3Q_OFF        = 0.0,
  parameter real M3I_OFF        = 0.0,
  parameter real M3Q_OFF        = 0.0,
  parameter real A5I_OFF        = 0.0,
  parameter real A5Q_OFF        = 0.0,
  parameter real NF_OFF_DB      = 0.0,

  // ------------------------------------------------------------------------
  // Bandwidth
  // ------------------------------------------------------------------------
  parameter real F_HIGHPASS_HZ  = 0.0,
  parameter real F_POLE_HZ      = 0.0,
  parameter real Q_POLE         = 0.0,
  parameter real F_ENVELOPE_HZ  = 100.0e6,

  // ------------------------------------------------------------------------
  // Simulation
  // ------------------------------------------------------------------------
  parameter real    F_QUADRATURE_HZ = 1.85e9,
  parameter real    STEP_PS         = 1.0,
  parameter bit     NOISE           = 1'b1,
  parameter integer SEED            = 1
) (
  input  logic en,
  input  logic pd_en,
  input  real  rf_in,                     // differential source EMF, V
  output real  rf_out                     // differential output, V
);

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam real PI        = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0        = 290.0;
  localparam real R_SOURCE  = 100.0;
  localparam real STEP_S    = STEP_PS * 1.0e-12;
  localparam real W0        = 2.0 * PI * F_QUADRATURE_HZ;

  // --------------------------------------------------------------------------
  // Filter coefficients, bilinear transform
  // --------------------------------------------------------------------------
  // High-pass: s / (s + wh).
  localparam real KH        = 2.0 / STEP_S;
  localparam real WH        = 2.0 * PI * F_HIGHPASS_HZ;
  localparam real HP_B0     = KH / (KH + WH);
  localparam real HP_A1     = (KH - WH) / (KH + WH);

  // Envelope: we / (s + we).
  localparam real WE        = 2.0 * PI * F_ENVELOPE_HZ;
  localparam real ENV_B0    = WE / (KH + WE);
  localparam real ENV_A1    = (KH - WE) / (KH + WE);

  // Low-pass: wp^2 / (s^2 + (wp / Q) s + wp^2).
  localparam real WP        = 2.0 * PI * F_POLE_HZ;
  localparam real LP_NORM   = KH * KH + KH * WP / Q_POLE + WP * WP;
  localparam real LP_B0     = WP * WP / LP_NORM;
  localparam real LP_A1     = 2.0 * (KH * KH - WP * WP) / LP_NORM;
  localparam real LP_A2     = -(KH * KH - KH * WP / Q_POLE + WP * WP) / LP_NORM;

  // --------------------------------------------------------------------------
  // Terms check
  // --------------------------------------------------------------------------
  // A model without its corner's terms would pass a signal at zero gain.
  initial begin
    if (GAIN_ON <= 0.0 || GAIN_OFF <= 0.0 || F_POLE_HZ <= 0.0 || Q_POLE <= 0.0
        || F_HIGHPASS_HZ <= 0.0 || F_ENVELOPE_HZ <= 0.0 || STEP_PS <= 0.0)
      $fatal(1, "lna_model: terms not set; include a model/terms file");
  end

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  integer seed = SEED;
  real    noise;
  real    e, e_last;
  real    u;
  real    square, square_last, envelope;
  real    cube, cube_last;
  real    memory, memory_last;
  real    fifth, fifth_last;
  real    v, v_last, v_last2;
  real    y, y_last, y_last2;
  real    a1, a3i, a3q, m3i, m3q, a5i, a5q, nf_db;
  real    sigma;

  initial begin
    e_last      = 0.0;
    u           = 0.0;
    square_last = 0.0;
    envelope    = 0.0;
    cube_last   = 0.0;
    memory_last = 0.0;
    fifth_last  = 0.0;
    v_last      = 0.0;
    v_last2     = 0.0;
    y_last      = 0.0;
    y_last2     = 0.0;
    rf_out      = 0.0;
  end

  // --------------------------------------------------------------------------
  // Mode
  // --------------------------------------------------------------------------
  always @* begin
    if (pd_en) begin
      a1 = GAIN_ON;  a3i = A3I_ON;  a3q = A3Q_ON;  m3i = M3I_ON;  m3q = M3Q_ON;
      a5i = A5I_ON;  a5q = A5Q_ON;  nf_db = NF_ON_DB;
    end else begin
      a1 = GAIN_OFF; a3i = A3I_OFF; a3q = A3Q_OFF; m3i = M3I_OFF; m3q = M3Q_OFF;
      a5i = A5I_OFF; a5q = A5Q_OFF; nf_db = NF_OFF_DB;
    end
  end

  // --------------------------------------------------------------------------
  // One sample
  // --------------------------------------------------------------------------
  always #(STEP_PS) begin
    // Excess noise over the bandwidth 1 / (2 STEP_S)
    sigma = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * 4.0 * BOLTZMANN * T0 * R_SOURCE
                  / (2.0 * STEP_S));
    noise = NOISE ? sigma * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    e     = rf_in + noise;

    // Input high-pass
    u      = HP_B0 * (e - e_last) + HP_A1 * u;
    e_last = e;

    // Envelope of u
    square      = u * u;
    envelope    = ENV_B0 * (square + square_last) + ENV_A1 * envelope;
    square_last = square;

    // Odd terms, in phase and in quadrature
    cube   = u * u * u;
    fifth  = cube * u * u;
    memory = u * envelope;
    v      = a1 * u
           + a3i * cube   + a3q * (cube   - cube_last)   / (W0 * STEP_S)
           + m3i * memory + m3q * (memory - memory_last) / (W0 * STEP_S)
           + a5i * fifth  + a5q * (fifth  - fifth_last)  / (W0 * STEP_S);
    cube_last   = cube;
    memory_last = memory;
    fifth_last  = fifth;

    // Output poles
    y       = LP_B0 * (v + 2.0 * v_last + v_last2) + LP_A1 * y_last + LP_A2 * y_last2;
    v_last2 = v_last;
    v_last  = v;
    y_last2 = y_last;
    y_last  = y;

    rf_out = en ? y : 0.0;
  end

endmodule
