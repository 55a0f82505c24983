`include "disciplines.vams"

module dhara_tdc(lead, dither_0, dither_1, dither_2, tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9,
                 tap_10, tap_11, tap_12, tap_13, tap_14, tap_15, vdd, vss);
  input lead, dither_0, dither_1, dither_2;
  output tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9;
  output tap_10, tap_11, tap_12, tap_13, tap_14, tap_15;
  inout vdd, vss;
  electrical lead, dither_0, dither_1, dither_2, tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9;
  electrical tap_10, tap_11, tap_12, tap_13, tap_14, tap_15, vdd, vss;

  // Tap k is high once div leads the sampling edge by more than
  // threshold + (k - 8) cells, so the code steps from 8 to 9 at threshold.
  // The dither code on dither_2..0 delays the sampling edge by the shift
  // measured at that code, shift_1 to shift_7, none at code 0. Between
  // levels the shift is interpolated over the three bits, so it is smooth
  // while a bit moves and exact once the bits have settled.
  parameter real cell_delay = 10.03e-12 from (0:inf);
  parameter real threshold = 0.1e-12;
  parameter real shift_1 = 0 from [0:inf);
  parameter real shift_2 = 0 from [0:inf);
  parameter real shift_3 = 0 from [0:inf);
  parameter real shift_4 = 0 from [0:inf);
  parameter real shift_5 = 0 from [0:inf);
  parameter real shift_6 = 0 from [0:inf);
  parameter real shift_7 = 0 from [0:inf);
  parameter real width = 0.1e-12 from (0:inf);

  real half, scale, sampled, rail, b0, b1, b2, shift;

  analog function real level;
    input lead, boundary, scale;
    real lead, boundary, scale;
    level = 1 + tanh(scale * (lead - boundary));
  endfunction

  analog begin
    half = 0.5 * V(vdd, vss);
    scale = 1e-12 / width;
    rail = max(V(vdd, vss), 1e-3);
    b0 = min(max(V(dither_0, vss) / rail, 0), 1);
    b1 = min(max(V(dither_1, vss) / rail, 0), 1);
    b2 = min(max(V(dither_2, vss) / rail, 0), 1);
    shift = (1 - b2) * ((1 - b1) * b0 * shift_1 + b1 * ((1 - b0) * shift_2 + b0 * shift_3))
          + b2 * ((1 - b1) * ((1 - b0) * shift_4 + b0 * shift_5) + b1 * ((1 - b0) * shift_6 + b0 * shift_7));
    sampled = V(lead, vss) + 1e12 * shift;
    V(tap_0, vss) <+ half * level(sampled, 1e12 * (threshold - 8 * cell_delay), scale);
    V(tap_1, vss) <+ half * level(sampled, 1e12 * (threshold - 7 * cell_delay), scale);
    V(tap_2, vss) <+ half * level(sampled, 1e12 * (threshold - 6 * cell_delay), scale);
    V(tap_3, vss) <+ half * level(sampled, 1e12 * (threshold - 5 * cell_delay), scale);
    V(tap_4, vss) <+ half * level(sampled, 1e12 * (threshold - 4 * cell_delay), scale);
    V(tap_5, vss) <+ half * level(sampled, 1e12 * (threshold - 3 * cell_delay), scale);
    V(tap_6, vss) <+ half * level(sampled, 1e12 * (threshold - 2 * cell_delay), scale);
    V(tap_7, vss) <+ half * level(sampled, 1e12 * (threshold - cell_delay), scale);
    V(tap_8, vss) <+ half * level(sampled, 1e12 * threshold, scale);
    V(tap_9, vss) <+ half * level(sampled, 1e12 * (threshold + cell_delay), scale);
    V(tap_10, vss) <+ half * level(sampled, 1e12 * (threshold + 2 * cell_delay), scale);
    V(tap_11, vss) <+ half * level(sampled, 1e12 * (threshold + 3 * cell_delay), scale);
    V(tap_12, vss) <+ half * level(sampled, 1e12 * (threshold + 4 * cell_delay), scale);
    V(tap_13, vss) <+ half * level(sampled, 1e12 * (threshold + 5 * cell_delay), scale);
    V(tap_14, vss) <+ half * level(sampled, 1e12 * (threshold + 6 * cell_delay), scale);
    V(tap_15, vss) <+ half * level(sampled, 1e12 * (threshold + 7 * cell_delay), scale);
  end
endmodule
