// ----------------------------------------------------------------------------
// lna_im3_tb.sv    Two-tone intermodulation of the behavioural model
// ----------------------------------------------------------------------------
// Compiled after the corner's terms file, which defines LNA_TERMS:
//
//   iverilog -g2012 -o im3.vvp model/terms/tt.svh model/lna_model.sv \
//            model/lna_im3_tb.sv
//
// Two tones of equal available power from the 100 ohm source, as in the
// transistors' two-tone bench: a raised-cosine start over 8 ns, 20 ns to
// settle and a coherent 10 ns window, written in the ngspice wrdata layout
// (time, vout, vemf, vlin). The model's noise is off.

`timescale 1ps/1fs

module lna_im3_tb;

  // --------------------------------------------------------------------------
  // Simulation
  // --------------------------------------------------------------------------
  parameter real STEP_PS = 1.0;

  localparam real PI       = 3.14159265358979;
  localparam real R_SOURCE = 100.0;
  localparam real STEP_S   = STEP_PS * 1.0e-12;

  // The linear stand-in is a second model driven this much lower and scaled
  // back, so that its odd terms fall 240 dB under the main instance's.
  localparam real LINEAR_SCALE = 1.0e-6;

  // --------------------------------------------------------------------------
  // Stimulus defaults
  // --------------------------------------------------------------------------
  string  record;
  real    level_dbm      = -40.0;
  real    f1_hz          = 1.80e9;
  real    f2_hz          = 1.90e9;
  real    ramp_ns        = 8.0;
  real    settle_ns      = 20.0;
  real    window_ns      = 10.0;
  real    record_step_ps = 10.0;
  integer pd             = 1;

  // --------------------------------------------------------------------------
  // Models
  // --------------------------------------------------------------------------
  logic en;
  logic pd_en;
  real  rf_in;
  real  rf_out;
  real  linear_in;
  real  linear_out;

  lna_model #(`LNA_TERMS, .STEP_PS(STEP_PS), .NOISE(1'b0)) dut (
    .en     (en),
    .pd_en  (pd_en),
    .rf_in  (rf_in),
    .rf_out (rf_out)
  );

  lna_model #(`LNA_TERMS, .STEP_PS(STEP_PS), .NOISE(1'b0)) linear (
    .en     (en),
    .pd_en  (pd_en),
    .rf_in  (linear_in),
    .rf_out (linear_out)
  );

  // --------------------------------------------------------------------------
  // Source EMF
  // --------------------------------------------------------------------------
  real peak;

  function real ramp(input real t);
    ramp = (t < ramp_ns * 1.0e-9) ? 0.5 * (1.0 - $cos(PI * t / (ramp_ns * 1.0e-9))) : 1.0;
  endfunction

  function real emf(input real t);
    emf = ramp(t) * peak * ($sin(2.0 * PI * f1_hz * t) + $sin(2.0 * PI * f2_hz * t));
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
    en        = 1'b1;
    rf_in     = 0.0;
    linear_in = 0.0;

    if (!$value$plusargs("record=%s", record))
      $fatal(1, "lna_im3_tb: give +record=PATH");
    void'($value$plusargs("level_dbm=%f",      level_dbm));
    void'($value$plusargs("f1_hz=%f",          f1_hz));
    void'($value$plusargs("f2_hz=%f",          f2_hz));
    void'($value$plusargs("ramp_ns=%f",        ramp_ns));
    void'($value$plusargs("settle_ns=%f",      settle_ns));
    void'($value$plusargs("window_ns=%f",      window_ns));
    void'($value$plusargs("record_step_ps=%f", record_step_ps));
    void'($value$plusargs("pd=%d",             pd));
    pd_en = (pd != 0);
    peak  = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (level_dbm / 10.0));

    every      = $rtoi(record_step_ps / STEP_PS + 0.5);
    first_step = $rtoi(settle_ns * 1.0e3 / STEP_PS + 0.5);
    last_step  = first_step + $rtoi(window_ns * 1.0e3 / STEP_PS + 0.5);
    if (every < 1 || (last_step - first_step) % every != 0 || settle_ns < ramp_ns)
      $fatal(1, "lna_im3_tb: window %0g ns, record step %0g ps or settling %0g ns unusable",
             window_ns, record_step_ps, settle_ns);

    fd = $fopen(record, "w");
    if (fd == 0)
      $fatal(1, "lna_im3_tb: cannot write %s", record);
    $fwrite(fd, " time            vout            vemf            vlin\n");

    x_now = 0.0;
    #(STEP_PS / 2.0);
    for (step = 0; step <= last_step; step = step + 1) begin
      if (step >= first_step && (step - first_step) % every == 0)
        $fwrite(fd, "%.9e  %.9e  %.9e  %.9e\n", step * STEP_S, rf_out, x_now,
                linear_out / LINEAR_SCALE);
      x_now     = emf((step + 1) * STEP_S);
      rf_in     = x_now;
      linear_in = x_now * LINEAR_SCALE;
      #(STEP_PS);
    end

    $fclose(fd);
    $finish;
  end

endmodule
