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
//   b  = LP(u)
//   r  = ENV(ENV(D(b)^2 - b^2))
//   q  = ENV(ENV((b + D(D(b)))^2))
//   v  = a1 u + a3i u^3 + a3q D(u^3) + m3i u s + m3q D(u s)
//          + a5i u^5 + a5q D(u^5)
//          + b3i u r + b3q D(u r) + c3i u q + c3q D(u q)
//   y  = LP(v)                                 second order, F_POLE_HZ and Q_POLE
//
// D(w) = (1 / w0) dw/dt, w0 = 2 pi F_QUADRATURE_HZ, is the quadrature branch:
// it turns a term 90 degrees at 1.85 GHz, so that a3 = a3i + j a3q and
// a5 = a5i + j a5q are complex there. The envelope term m3 = m3i + j m3q
// is third order with memory: the slow part of u^2 returns through the bias
// networks, and its phase at the tone spacing splits the two IM3 lines by
// more than the quadrature branch can. The blocker terms b3 = b3i + j b3q
// and c3 = c3i + j c3q weigh the power of a tone of frequency f by
// x = (f / f0)^2 - 1 and by x^2, times |LP(f)|^2: they vanish for the two-tone test near
// 1.85 GHz and set how a wanted tone's gain falls under a blocker at 1.0 or
// 2.4 GHz, which the two-tone terms cannot tell. They are taken from b,
// band-limited by the output poles, because D would lift the model's white
// noise near the Nyquist frequency by (f / f0)^2 and more, and filtered
// twice because D(b)^2 - b^2 holds a large line at 2f. Each PD mode has its
// own a1, a3, m3, a5, b3, c3 and NF; the poles and the envelope corner are
// shared. The terms of each corner come from the model bench, as a macro of
// parameter overrides in model/terms/CORNER.svh.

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
  parameter real B3I_ON         = 0.0,    // V/V^3
  parameter real B3Q_ON         = 0.0,    // V/V^3
  parameter real C3I_ON         = 0.0,    // V/V^3
  parameter real C3Q_ON         = 0.0,    // V/V^3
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
  parameter real B3I_OFF        = 0.0,
  parameter real B3Q_OFF        = 0.0,
  parameter real C3I_OFF        = 0.0,
  parameter real C3Q_OFF        = 0.0,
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
  real    u, u_last;
  real    square, square_last, envelope;
  real    band, band_last, band_last2, u_last2;
  real    slope, slope_last, curve;
  real    split, split_last, split_filtered, split_filtered_last, split_envelope;
  real    even, even_last, even_filtered, even_filtered_last, even_envelope;
  real    split_term, split_term_last, even_term, even_term_last;
  real    cube, cube_last;
  real    memory, memory_last;
  real    fifth, fifth_last;
  real    v, v_last, v_last2;
  real    y, y_last, y_last2;
  real    a1, a3i, a3q, m3i, m3q, a5i, a5q, b3i, b3q, c3i, c3q, nf_db;
  real    sigma;

  initial begin
    e_last                = 0.0;
    u                     = 0.0;
    u_last                = 0.0;
    u_last2               = 0.0;
    band_last             = 0.0;
    band_last2            = 0.0;
    square_last           = 0.0;
    envelope              = 0.0;
    slope_last            = 0.0;
    split_last            = 0.0;
    split_filtered        = 0.0;
    split_filtered_last   = 0.0;
    split_envelope        = 0.0;
    even_last             = 0.0;
    even_filtered         = 0.0;
    even_filtered_last    = 0.0;
    even_envelope         = 0.0;
    split_term_last       = 0.0;
    even_term_last        = 0.0;
    cube_last             = 0.0;
    memory_last           = 0.0;
    fifth_last            = 0.0;
    v_last                = 0.0;
    v_last2               = 0.0;
    y_last                = 0.0;
    y_last2               = 0.0;
    rf_out                = 0.0;
  end

  // --------------------------------------------------------------------------
  // One sample
  // --------------------------------------------------------------------------
  always #(STEP_PS) begin
    // The mode is read at every sample, not on a change of pd_en, because a
    // pin tied where it is declared raises no event.
    if (pd_en) begin
      a1 = GAIN_ON;  a3i = A3I_ON;  a3q = A3Q_ON;  m3i = M3I_ON;  m3q = M3Q_ON;
      a5i = A5I_ON;  a5q = A5Q_ON;  nf_db = NF_ON_DB;
      b3i = B3I_ON;  b3q = B3Q_ON;  c3i = C3I_ON;  c3q = C3Q_ON;
    end else begin
      a1 = GAIN_OFF; a3i = A3I_OFF; a3q = A3Q_OFF; m3i = M3I_OFF; m3q = M3Q_OFF;
      a5i = A5I_OFF; a5q = A5Q_OFF; nf_db = NF_OFF_DB;
      b3i = B3I_OFF; b3q = B3Q_OFF; c3i = C3I_OFF; c3q = C3Q_OFF;
    end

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

    // Blocker envelopes, weighted by x and by x^2
    band                = LP_B0 * (u + 2.0 * u_last + u_last2)
                        + LP_A1 * band_last + LP_A2 * band_last2;
    slope               = (band - band_last) / (W0 * STEP_S);
    curve               = (slope - slope_last) / (W0 * STEP_S);
    split               = slope * slope - band * band;
    even                = (band + curve) * (band + curve);
    split_filtered      = ENV_B0 * (split + split_last) + ENV_A1 * split_filtered;
    split_envelope      = ENV_B0 * (split_filtered + split_filtered_last)
                        + ENV_A1 * split_envelope;
    even_filtered       = ENV_B0 * (even + even_last) + ENV_A1 * even_filtered;
    even_envelope       = ENV_B0 * (even_filtered + even_filtered_last)
                        + ENV_A1 * even_envelope;
    split_last          = split;
    split_filtered_last = split_filtered;
    even_last           = even;
    even_filtered_last  = even_filtered;
    slope_last          = slope;
    band_last2          = band_last;
    band_last           = band;
    u_last2             = u_last;
    u_last              = u;

    // Odd terms, in phase and in quadrature
    cube       = u * u * u;
    fifth      = cube * u * u;
    memory     = u * envelope;
    split_term = u * split_envelope;
    even_term  = u * even_envelope;
    v = a1  * u
      + a3i * cube       + a3q * (cube       - cube_last)       / (W0 * STEP_S)
      + m3i * memory     + m3q * (memory     - memory_last)     / (W0 * STEP_S)
      + a5i * fifth      + a5q * (fifth      - fifth_last)      / (W0 * STEP_S)
      + b3i * split_term + b3q * (split_term - split_term_last) / (W0 * STEP_S)
      + c3i * even_term  + c3q * (even_term  - even_term_last)  / (W0 * STEP_S);
    cube_last       = cube;
    memory_last     = memory;
    fifth_last      = fifth;
    split_term_last = split_term;
    even_term_last  = even_term;

    // Output poles
    y       = LP_B0 * (v + 2.0 * v_last + v_last2) + LP_A1 * y_last + LP_A2 * y_last2;
    v_last2 = v_last;
    v_last  = v;
    y_last2 = y_last;
    y_last  = y;

    rf_out = en ? y : 0.0;
  end

endmodule
