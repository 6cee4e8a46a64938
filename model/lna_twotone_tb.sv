// ----------------------------------------------------------------------------
// lna_twotone_tb.sv    Two-tone test of the behavioural model
// ----------------------------------------------------------------------------
// Plusargs: +level=DBM (available power per tone), +pd=0|1 and +record=PATH.
// The record holds time, vout, vemf and vlin with a header of names, as the
// twotone bench's records do.

`timescale 1ps/1fs
`include "terms.svh"

module lna_twotone_tb;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  localparam real    PI       = 3.14159265358979;
  localparam real    F1_HZ    = 1.80e9;
  localparam real    F2_HZ    = 1.90e9;
  localparam real    RAMP_S   = 8.0e-9;
  localparam real    STEP_S   = 1.0e-12;
  localparam integer STEPS    = 30000;
  localparam real    R_SOURCE = 100.0;

  real    level_dbm;
  integer pd;
  string  record;
  integer file;
  real    amplitude;
  real    emf, vout, vlin;
  logic   pd_en;

  // --------------------------------------------------------------------------
  // Model and its linear stand-in
  // --------------------------------------------------------------------------
  lna_model #(`LNA_TERMS, .NOISE(1'b0)) dut (
    .en(1'b1), .pd_en(pd_en), .rf_in(emf), .rf_out(vout));

  lna_model #(`LNA_TERMS, .NOISE(1'b0)) linear (
    .en(1'b1), .pd_en(pd_en), .rf_in(emf), .rf_out(vlin));

  // The macro already names every term, and a second named override of the
  // same parameter is illegal, so the odd terms are cleared by defparam.
  defparam linear.A3I_ON  = 0.0;
  defparam linear.A3Q_ON  = 0.0;
  defparam linear.A5I_ON  = 0.0;
  defparam linear.A5Q_ON  = 0.0;
  defparam linear.A3I_OFF = 0.0;
  defparam linear.A3Q_OFF = 0.0;
  defparam linear.A5I_OFF = 0.0;
  defparam linear.A5Q_OFF = 0.0;

  // --------------------------------------------------------------------------
  // Two tones on a raised-cosine ramp
  // --------------------------------------------------------------------------
  function automatic real tones(input real t);
    real ramp;
    ramp = (t < RAMP_S) ? 0.5 * (1.0 - $cos(PI * t / RAMP_S)) : 1.0;
    return ramp * amplitude * ($sin(2.0 * PI * F1_HZ * t) + $sin(2.0 * PI * F2_HZ * t));
  endfunction

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // The EMF changes half a step before each model sample, and each row is
  // written half a step after it, so a row holds one sample's input and
  // output.
  initial begin
    if (!$value$plusargs("level=%f", level_dbm)) $fatal(1, "lna_twotone_tb: no +level");
    if (!$value$plusargs("pd=%d", pd))           $fatal(1, "lna_twotone_tb: no +pd");
    if (!$value$plusargs("record=%s", record))   $fatal(1, "lna_twotone_tb: no +record");
    amplitude = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (level_dbm / 10.0));
    pd_en     = (pd != 0);
    emf       = 0.0;

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "lna_twotone_tb: cannot write %s", record);
    $fdisplay(file, "time vout vemf vlin");
    $fdisplay(file, "%.9e %.9e %.9e %.9e", 0.0, 0.0, 0.0, 0.0);

    #0.5;
    for (int k = 1; k <= STEPS; k++) begin
      emf = tones(k * STEP_S);
      #1;
      $fdisplay(file, "%.9e %.9e %.9e %.9e", k * STEP_S, vout, emf, vlin);
    end
    $fclose(file);
    $finish;
  end

endmodule
