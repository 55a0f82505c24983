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

