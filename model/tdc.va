`include "disciplines.vams"

module dhara_tdc(lead, dither, tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9,
                 tap_10, tap_11, tap_12, tap_13, tap_14, tap_15, vdd, vss);
  input lead, dither;
  output tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9;
  output tap_10, tap_11, tap_12, tap_13, tap_14, tap_15;
  inout vdd, vss;
  electrical lead, dither, tap_0, tap_1, tap_2, tap_3, tap_4, tap_5, tap_6, tap_7, tap_8, tap_9;
  electrical tap_10, tap_11, tap_12, tap_13, tap_14, tap_15, vdd, vss;

  // Tap k is high once div leads the sampling edge by more than
  // threshold + (k - 8) cells, so the code steps from 8 to 9 at threshold.
  // dither high delays the sampling edge by dither_step.
  parameter real cell_delay = 10.03e-12 from (0:inf);
  parameter real threshold = 0.1e-12;
  parameter real dither_step = 0 from [0:inf);
  parameter real width = 0.1e-12 from (0:inf);

  real half, scale, sampled;

  analog function real level;
    input lead, boundary, scale;
    real lead, boundary, scale;
    level = 1 + tanh(scale * (lead - boundary));
  endfunction

  analog begin
    half = 0.5 * V(vdd, vss);
    scale = 1e-12 / width;
    sampled = V(lead, vss) + 1e12 * dither_step * min(max(V(dither, vss) / max(V(vdd, vss), 1e-3), 0), 1);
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
