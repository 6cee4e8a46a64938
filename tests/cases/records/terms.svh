// ----------------------------------------------------------------------------
// terms.svh    Model terms of the desensitisation test records
// ----------------------------------------------------------------------------
// A test input, not figures of the chip: a pure cubic large enough that a
// blocker of -20 to -12 dBm takes 0.5 to 4 dB from the wanted tone.

`define LNA_TERMS \
  .GAIN_ON       (4.0),    \
  .A3I_ON        (-20.0),  \
  .A3Q_ON        (5.0),    \
  .A5I_ON        (0.0),    \
  .A5Q_ON        (0.0),    \
  .NF_ON_DB      (3.0),    \
  .GAIN_OFF      (4.0),    \
  .A3I_OFF       (-20.0),  \
  .A3Q_OFF       (5.0),    \
  .A5I_OFF       (0.0),    \
  .A5Q_OFF       (0.0),    \
  .NF_OFF_DB     (3.0),    \
  .F_HIGHPASS_HZ (0.15e9), \
  .F_POLE_HZ     (5.5e9),  \
  .Q_POLE        (0.8)
