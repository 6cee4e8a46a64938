// ----------------------------------------------------------------------------
// lna_spectrum_tb.sv    QPSK record through the behavioural model
// ----------------------------------------------------------------------------
// Compiled after the corner's terms file, which defines LNA_TERMS:
//
//   iverilog -g2012 -o spectrum.vvp model/terms/tt.svh model/lna_model.sv \
//            model/lna_spectrum_tb.sv
//
// SYMBOLS seeded QPSK symbols at SYMBOL_RATE_HZ, root-raised-cosine shaped,
// on a carrier at +carrier_hz. The symbols repeat, so that the record of
// one period after settling is coherent with every line of the spectrum.
// The level is the mean available power from the 100 ohm source. The record
// is written in the ngspice wrdata layout (time, vout, vemf).

`timescale 1ps/1fs

module lna_spectrum_tb;

  // --------------------------------------------------------------------------
  // Simulation
  // --------------------------------------------------------------------------
  parameter real    STEP_PS        = 4.0;
  parameter bit     NOISE          = 1'b0;
  parameter integer SEED           = 1;
  parameter integer SYMBOL_SEED    = 1;
  parameter integer SYMBOLS        = 1000;
  parameter real    SYMBOL_RATE_HZ = 20.0e6;
  parameter real    ROLL_OFF       = 0.35;

  localparam real PI       = 3.14159265358979;
  localparam real R_SOURCE = 100.0;
  localparam real STEP_S   = STEP_PS * 1.0e-12;

  // Baseband on a 1 ns grid, interpolated linearly to the model's step. The
  // interpolation's images sit 1 GHz from the carrier, far from the
  // adjacent channels.
  localparam integer PER_SYMBOL = 50;
  localparam real    BASE_S     = 1.0 / (SYMBOL_RATE_HZ * PER_SYMBOL);
  localparam integer SAMPLES    = SYMBOLS * PER_SYMBOL;

  // The pulse is cut at 16 symbols each side under a Blackman window, which
  // holds its own adjacent-channel leakage near -120 dBc.
  localparam integer SPAN = 16;
  localparam integer TAPS = 2 * SPAN * PER_SYMBOL + 1;

  // --------------------------------------------------------------------------
  // Stimulus defaults
  // --------------------------------------------------------------------------
  string  record;
  real    level_dbm      = -30.0;
  real    carrier_hz     = 1.85e9;
  real    ramp_ns        = 8.0;
  real    settle_ns      = 20.0;
  real    record_step_ps = 100.0;
  integer pd             = 1;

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
  // Root-raised-cosine pulse, x in symbols
  // --------------------------------------------------------------------------
  function real rrc(input real x);
    real offset;
    offset = 4.0 * ROLL_OFF * (x < 0.0 ? -x : x) - 1.0;
    if (x == 0.0)
      rrc = 1.0 - ROLL_OFF + 4.0 * ROLL_OFF / PI;
    else if (offset > -1.0e-9 && offset < 1.0e-9)
      rrc = ROLL_OFF / $sqrt(2.0) * ((1.0 + 2.0 / PI) * $sin(PI / (4.0 * ROLL_OFF))
                                     + (1.0 - 2.0 / PI) * $cos(PI / (4.0 * ROLL_OFF)));
    else
      rrc = ($sin(PI * x * (1.0 - ROLL_OFF)) + 4.0 * ROLL_OFF * x * $cos(PI * x * (1.0 + ROLL_OFF)))
            / (PI * x * (1.0 - 16.0 * ROLL_OFF * ROLL_OFF * x * x));
  endfunction

  // --------------------------------------------------------------------------
  // Baseband, one period
  // --------------------------------------------------------------------------
  real    symbol_i [0:SYMBOLS-1];
  real    symbol_q [0:SYMBOLS-1];
  real    pulse    [0:TAPS-1];
  real    base_i   [0:SAMPLES-1];
  real    base_q   [0:SAMPLES-1];
  real    scale;

  task build_baseband;
    integer seed;
    integer k;
    integer m;
    integer n;
    integer tap;
    real    power;
    seed = SYMBOL_SEED;
    for (k = 0; k < SYMBOLS; k = k + 1) begin
      symbol_i[k] = ($random(seed) & 1) ? 1.0 : -1.0;
      symbol_q[k] = ($random(seed) & 1) ? 1.0 : -1.0;
    end
    for (n = 0; n < TAPS; n = n + 1)
      pulse[n] = rrc((n - SPAN * PER_SYMBOL) / (1.0 * PER_SYMBOL))
                 * (0.42 - 0.5 * $cos(2.0 * PI * n / (TAPS - 1))
                    + 0.08 * $cos(4.0 * PI * n / (TAPS - 1)));

    // Circular convolution over the period
    power = 0.0;
    for (m = 0; m < SAMPLES; m = m + 1) begin
      base_i[m] = 0.0;
      base_q[m] = 0.0;
      for (k = m / PER_SYMBOL - SPAN; k <= m / PER_SYMBOL + SPAN + 1; k = k + 1) begin
        tap = m - k * PER_SYMBOL + SPAN * PER_SYMBOL;
        if (tap >= 0 && tap < TAPS) begin
          base_i[m] = base_i[m] + symbol_i[(k + SYMBOLS) % SYMBOLS] * pulse[tap];
          base_q[m] = base_q[m] + symbol_q[(k + SYMBOLS) % SYMBOLS] * pulse[tap];
        end
      end
      power = power + base_i[m] * base_i[m] + base_q[m] * base_q[m];
    end
    power = power / SAMPLES;

    // Mean available power: <e^2> / (4 R), with <e^2> = <I^2 + Q^2> / 2
    scale = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (level_dbm / 10.0) / power);
  endtask

  // --------------------------------------------------------------------------
  // Source EMF
  // --------------------------------------------------------------------------
  function real emf(input real t);
    real    position;
    real    fraction;
    real    i_now;
    real    q_now;
    integer index;
    position = t / BASE_S;
    index    = $rtoi(position);
    fraction = position - index;
    index    = index % SAMPLES;
    i_now    = base_i[index] + fraction * (base_i[(index + 1) % SAMPLES] - base_i[index]);
    q_now    = base_q[index] + fraction * (base_q[(index + 1) % SAMPLES] - base_q[index]);
    emf      = scale * (i_now * $cos(2.0 * PI * carrier_hz * t) - q_now * $sin(2.0 * PI * carrier_hz * t));
    if (t < ramp_ns * 1.0e-9)
      emf = emf * 0.5 * (1.0 - $cos(PI * t / (ramp_ns * 1.0e-9)));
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
      $fatal(1, "lna_spectrum_tb: give +record=PATH");
    void'($value$plusargs("level_dbm=%f",      level_dbm));
    void'($value$plusargs("carrier_hz=%f",     carrier_hz));
    void'($value$plusargs("ramp_ns=%f",        ramp_ns));
    void'($value$plusargs("settle_ns=%f",      settle_ns));
    void'($value$plusargs("record_step_ps=%f", record_step_ps));
    void'($value$plusargs("pd=%d",             pd));
    pd_en = (pd != 0);

    build_baseband;

    every      = $rtoi(record_step_ps / STEP_PS + 0.5);
    first_step = $rtoi(settle_ns * 1.0e3 / STEP_PS + 0.5);
    last_step  = first_step + $rtoi(SYMBOLS / SYMBOL_RATE_HZ / STEP_S + 0.5);
    if (every < 1 || (last_step - first_step) % every != 0 || settle_ns < ramp_ns)
      $fatal(1, "lna_spectrum_tb: record step %0g ps or settling %0g ns unusable",
             record_step_ps, settle_ns);

    fd = $fopen(record, "w");
    if (fd == 0)
      $fatal(1, "lna_spectrum_tb: cannot write %s", record);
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
