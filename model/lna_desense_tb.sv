// ----------------------------------------------------------------------------
// lna_desense_tb.sv    Wanted tone against one blocker, behavioural model
// ----------------------------------------------------------------------------
// Compiled after the corner's terms file, which defines LNA_TERMS:
//
//   iverilog -g2012 -o desense.vvp model/terms/tt.svh model/lna_model.sv \
//            model/lna_desense_tb.sv
//
// Levels are available powers from the 100 ohm source. Without +blocker_dbm
// the wanted tone runs alone. The record holds the last +window_ns in the
// ngspice wrdata layout (time, vout, vemf), one row every +record_step_ps.

`timescale 1ps/1fs

module lna_desense_tb;

  // --------------------------------------------------------------------------
  // Simulation
  // --------------------------------------------------------------------------
  parameter real    STEP_PS = 1.0;
  parameter bit     NOISE   = 1'b1;
  parameter integer SEED    = 1;

  localparam real PI       = 3.14159265358979;
  localparam real R_SOURCE = 100.0;
  localparam real STEP_S   = STEP_PS * 1.0e-12;

  // --------------------------------------------------------------------------
  // Stimulus defaults
  // --------------------------------------------------------------------------
  string  record;
  real    wanted_dbm     = -70.0;
  real    wanted_hz      = 1.80e9;
  real    blocker_dbm    = -40.0;
  real    blocker_hz     = 2.40e9;
  real    ramp_ns        = 8.0;
  real    settle_ns      = 20.0;
  real    window_ns      = 1000.0;
  real    record_step_ps = 25.0;
  integer pd             = 1;
  bit     blocker_on;

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------
  logic en;
  logic pd_en;
  real  rf_in;
  real  rf_out;

  lna_model #(`LNA_TERMS, .STEP_PS(STEP_PS), .NOISE(NOISE), .SEED(SEED)) dut (
    .en     (en),
    .pd_en  (pd_en),
    .rf_in  (rf_in),
    .rf_out (rf_out)
  );

  // --------------------------------------------------------------------------
  // Source EMF
  // --------------------------------------------------------------------------
  function real emf_peak(input real p_dbm);
    emf_peak = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (p_dbm / 10.0));
  endfunction

  function real ramp(input real t);
    ramp = (t < ramp_ns * 1.0e-9) ? 0.5 * (1.0 - $cos(PI * t / (ramp_ns * 1.0e-9))) : 1.0;
  endfunction

  real wanted_peak;
  real blocker_peak;

  function real emf(input real t);
    emf = ramp(t) * (wanted_peak * $sin(2.0 * PI * wanted_hz * t)
                     + (blocker_on ? blocker_peak * $sin(2.0 * PI * blocker_hz * t) : 0.0));
  endfunction

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // The stimulus changes half a step away from the model's samples, so that
  // each sample sees the value meant for it whatever the event order.
  integer fd;
  integer step;
  integer first_step;
  integer last_step;
  integer every;
  real    x_now;

  initial begin
    en    = 1'b1;
    rf_in = 0.0;

    if (!$value$plusargs("record=%s", record))
      $fatal(1, "lna_desense_tb: give +record=PATH");
    void'($value$plusargs("wanted_dbm=%f",     wanted_dbm));
    void'($value$plusargs("wanted_hz=%f",      wanted_hz));
    void'($value$plusargs("blocker_hz=%f",     blocker_hz));
    void'($value$plusargs("ramp_ns=%f",        ramp_ns));
    void'($value$plusargs("settle_ns=%f",      settle_ns));
    void'($value$plusargs("window_ns=%f",      window_ns));
    void'($value$plusargs("record_step_ps=%f", record_step_ps));
    void'($value$plusargs("pd=%d",             pd));
    blocker_on = $value$plusargs("blocker_dbm=%f", blocker_dbm);
    pd_en = (pd != 0);

    wanted_peak  = emf_peak(wanted_dbm);
    blocker_peak = emf_peak(blocker_dbm);

    every      = $rtoi(record_step_ps / STEP_PS + 0.5);
    first_step = $rtoi(settle_ns * 1.0e3 / STEP_PS + 0.5);
    last_step  = first_step + $rtoi(window_ns * 1.0e3 / STEP_PS + 0.5);
    if (every < 1 || (last_step - first_step) % every != 0 || settle_ns < ramp_ns)
      $fatal(1, "lna_desense_tb: window %0g ns, record step %0g ps or settling %0g ns unusable",
             window_ns, record_step_ps, settle_ns);

    fd = $fopen(record, "w");
    if (fd == 0)
      $fatal(1, "lna_desense_tb: cannot write %s", record);
    $fwrite(fd, " time            vout            vemf\n");

    x_now = 0.0;
    #(STEP_PS / 2.0);
    for (step = 0; step <= last_step; step = step + 1) begin
      if (step >= first_step && (step - first_step) % every == 0)
        $fwrite(fd, "%.9e  %.9e  %.9e\n", step * STEP_S, rf_out, x_now);
      x_now = emf((step + 1) * STEP_S);
      rf_in = x_now;
      #(STEP_PS);
    end

    $fclose(fd);
    $finish;
  end

endmodule
