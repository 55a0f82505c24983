// Reset loop gains for N = 20 at tt, derived from the DCO fine step and the TDC cell delay.

// DERIVATION
// G is the phase moved in TDC LSB per fine LSB per reference cycle:
//   G  = (df/f per fine LSB) * T_ref / tau_tdc
//   Kp = alpha / G, with alpha = 0.124 for 8 MHz closed-loop bandwidth
//   Ki = Kp * 2*pi * 1.5 MHz * T_ref, which puts the PI zero at 1.5 MHz
// The measured inputs are from schematic runs at tt. The fine step is
// 2.321 MHz at 4.978 GHz in band 30, the preset that the loop bench's own
// DCO search finds for 5.0 GHz (df/f = 4.66e-4). The TDC cell delay is the
// mean of rise and fall, 9.43 ps at tt, from a phase sweep. The tdc bench
// (signoff sim signoff/dhara.toml tdc) now measures it at every corner and
// reads 10.31 ps at tt, and the gains have not been moved to it. Then
// G = 0.198, Kp = 0.627 and Ki = 0.0236.
localparam real LoopRefPeriod  = 4.0e-9;   // s
localparam real LoopFineStep   = 4.66e-4;  // df/f per fine LSB
localparam real LoopTdcDelay   = 9.43e-12; // s per TDC cell
localparam real LoopAlpha      = 0.124;
localparam real LoopZeroFreq   = 1.5e6;    // Hz
localparam real LoopPi         = 3.14159265358979;

localparam real LoopGain = LoopFineStep * LoopRefPeriod / LoopTdcDelay;
localparam real LoopKp   = LoopAlpha / LoopGain;
localparam real LoopKi   = LoopKp * 2.0 * LoopPi * LoopZeroFreq * LoopRefPeriod;

// REGISTER ENCODING
// KP is unsigned with 12 fractional bits, KI unsigned with 16.
localparam int KpFracBits = 12;
localparam int KiFracBits = 16;

localparam logic [15:0] KpDefault = 16'(int'(LoopKp * (2.0 ** KpFracBits)));
localparam logic [15:0] KiDefault = 16'(int'(LoopKi * (2.0 ** KiFracBits)));

// NOMINAL GAINS AT EACH RATIO
// The fine step in df/f grows in proportion to f, so G scales with N and
// the nominal gains with 20/N. Index k stands for N = 10 + 2k.
function automatic real nominal_gain(input int index);
  return LoopGain * (10.0 + 2.0 * index) / 20.0;
endfunction

function automatic logic [15:0] kp_value(input int index);
  return 16'(int'(LoopAlpha / nominal_gain(index) * (2.0 ** KpFracBits)));
endfunction

function automatic logic [15:0] ki_value(input int index);
  return 16'(int'(LoopAlpha / nominal_gain(index) * 2.0 * LoopPi * LoopZeroFreq * LoopRefPeriod
                  * (2.0 ** KiFracBits)));
endfunction

// NORMALISATION
// The half segment L sweeps the phase by about 8 * G * L, some 4 cells.
// The numerator is 64 * G nominal with 12 fractional bits, so that the
// divider returns G nominal over G measured with 12 fractional bits.
function automatic logic [3:0] half_value(input int index);
  int half;
  half = int'(0.5 / nominal_gain(index));
  return 4'((half < 1) ? 1 : (half > 8) ? 8 : half);
endfunction

function automatic logic [15:0] numerator_value(input int index);
  return 16'(int'(64.0 * nominal_gain(index) * 4096.0));
endfunction

// SEARCH
// The count of a window is 16 N. In an end band the count may miss it by
// the fine range left (32 LSB) at the design fine step of 6.5e-4 of f at
// 5.0 GHz, plus one count.
localparam real LoopDesignStep = 6.5e-4;

function automatic logic [9:0] tolerance_value(input int index);
  real modulus;
  modulus = 10.0 + 2.0 * index;
  return 10'(1 + int'(16.0 * modulus * 32.0 * LoopDesignStep * modulus / 20.0));
endfunction

// TABLES
// Flat vectors, entry k at bits [w*k +: w], since Icarus takes no packed
// array parameters.
localparam logic [95:0] KpNominal = {kp_value(5), kp_value(4), kp_value(3), kp_value(2),
                                     kp_value(1), kp_value(0)};
localparam logic [95:0] KiNominal = {ki_value(5), ki_value(4), ki_value(3), ki_value(2),
                                     ki_value(1), ki_value(0)};
localparam logic [95:0] GainNumerator = {numerator_value(5), numerator_value(4),
                                         numerator_value(3), numerator_value(2),
                                         numerator_value(1), numerator_value(0)};
localparam logic [23:0] PatternHalf = {half_value(5), half_value(4), half_value(3),
                                       half_value(2), half_value(1), half_value(0)};
localparam logic [59:0] SearchTolerance = {tolerance_value(5), tolerance_value(4),
                                           tolerance_value(3), tolerance_value(2),
                                           tolerance_value(1), tolerance_value(0)};
