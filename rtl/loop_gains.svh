// Reset loop gains for N = 20 at tt, derived from the DCO fine step and the TDC cell delay.

// DERIVATION
// G is the phase moved in TDC LSB per fine LSB per reference cycle:
//   G  = (df/f per fine LSB) * T_ref / tau_tdc
//   Kp = alpha / G, with alpha = 0.124 for 8 MHz closed-loop bandwidth
//   Ki = Kp * 2*pi * 1.5 MHz * T_ref, which puts the PI zero at 1.5 MHz
// The two measured inputs are first-cut values: df/f is the DCO target
// fine step, to be replaced by the dco bench fine step at N = 20 (5.0 GHz,
// tt), and tau is a nominal cell delay, to be replaced by the tdc bench
// cell delay at tt. With 6.5e-4 and 10 ps, G = 0.26, Kp = 0.477 and
// Ki = 0.0180.
localparam real LoopRefPeriod  = 4.0e-9;   // s
localparam real LoopFineStep   = 6.5e-4;   // df/f per fine LSB, first cut
localparam real LoopTdcDelay   = 10.0e-12; // s per TDC cell, first cut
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

