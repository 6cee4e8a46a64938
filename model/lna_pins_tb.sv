// ----------------------------------------------------------------------------
// lna_pins_tb.sv    Model gain with its static pins tied where declared
// ----------------------------------------------------------------------------
// Plusargs: +record=PATH. The record holds time, vout_on, vout_off and vemf
// with a header of names, as the twotone bench's records do.

`timescale 1ps/1fs
`include "terms.svh"

module lna_pins_tb;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  localparam real    PI        = 3.14159265358979;
  localparam real    F_HZ      = 1.80e9;
  localparam real    LEVEL_DBM = -40.0;
  localparam real    RAMP_S    = 8.0e-9;
  localparam real    STEP_S    = 1.0e-12;
  localparam integer STEPS     = 30000;
  localparam real    R_SOURCE  = 100.0;

  // A receiver testbench may tie the static pins in their declarations,
  // which raises no event at time 0.
  logic en     = 1'b1;
  logic pd_on  = 1'b1;
  logic pd_off = 1'b0;

  string  record;
  integer file;
  real    amplitude;
  real    emf, vout_on, vout_off;

  // --------------------------------------------------------------------------
  // Models, one a mode
  // --------------------------------------------------------------------------
  lna_model #(`LNA_TERMS, .NOISE(1'b0)) model_on (
    .en(en), .pd_en(pd_on), .rf_in(emf), .rf_out(vout_on));

  lna_model #(`LNA_TERMS, .NOISE(1'b0)) model_off (
    .en(en), .pd_en(pd_off), .rf_in(emf), .rf_out(vout_off));

  // --------------------------------------------------------------------------
  // One tone on a raised-cosine ramp
  // --------------------------------------------------------------------------
  function automatic real tone(input real t);
    real ramp;
    ramp = (t < RAMP_S) ? 0.5 * (1.0 - $cos(PI * t / RAMP_S)) : 1.0;
    return ramp * amplitude * $sin(2.0 * PI * F_HZ * t);
  endfunction

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // As in lna_twotone_tb, a row holds one sample's input and output.
  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "lna_pins_tb: no +record");
    amplitude = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (LEVEL_DBM / 10.0));
    emf       = 0.0;

    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "lna_pins_tb: cannot write %s", record);
    $fdisplay(file, "time vout_on vout_off vemf");
    $fdisplay(file, "%.9e %.9e %.9e %.9e", 0.0, 0.0, 0.0, 0.0);

    #0.5;
    for (int k = 1; k <= STEPS; k++) begin
      emf = tone(k * STEP_S);
      #1;
      $fdisplay(file, "%.9e %.9e %.9e %.9e", k * STEP_S, vout_on, vout_off, emf);
    end
    $fclose(file);
    $finish;
  end

endmodule
