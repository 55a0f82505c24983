`include "disciplines.vams"
`include "constants.vams"

module dhara_dco(coarse_0, coarse_1, coarse_2, coarse_3, coarse_4, coarse_5, coarse_6,
                 coarse_7, fine_therm_0, fine_therm_1, fine_therm_2, fine_therm_3,
                 fine_therm_4, fine_therm_5, fine_therm_6, fine_bin_0, fine_bin_1, fine_bin_2,
                 m_0, m_1, m_2, m_3, ref_delay, count_gate, div_restart, restart_offset, phase, count, behind,
                 div, clk, lead, freq, freq_count_0, freq_count_1, freq_count_2, freq_count_3,
                 freq_count_4, freq_count_5, freq_count_6, freq_count_7, freq_count_8, freq_count_9, vdd, vss);
  input coarse_0, coarse_1, coarse_2, coarse_3, coarse_4, coarse_5, coarse_6, coarse_7;
  input fine_therm_0, fine_therm_1, fine_therm_2, fine_therm_3, fine_therm_4, fine_therm_5, fine_therm_6;
  input fine_bin_0, fine_bin_1, fine_bin_2, m_0, m_1, m_2, m_3, ref_delay, count_gate, div_restart, restart_offset;
  output phase, count, behind, div, clk, lead, freq;
  output freq_count_0, freq_count_1, freq_count_2, freq_count_3, freq_count_4;
  output freq_count_5, freq_count_6, freq_count_7, freq_count_8, freq_count_9;
  inout vdd, vss;
  electrical coarse_0, coarse_1, coarse_2, coarse_3, coarse_4, coarse_5, coarse_6, coarse_7;
  electrical fine_therm_0, fine_therm_1, fine_therm_2, fine_therm_3, fine_therm_4, fine_therm_5, fine_therm_6;
  electrical fine_bin_0, fine_bin_1, fine_bin_2, m_0, m_1, m_2, m_3, ref_delay, count_gate, div_restart, restart_offset;
  electrical phase, count, behind, div, clk, lead, freq, vdd, vss;
  electrical freq_count_0, freq_count_1, freq_count_2, freq_count_3, freq_count_4;
  electrical freq_count_5, freq_count_6, freq_count_7, freq_count_8, freq_count_9;

  // BAND TABLE
  // Frequency at fine 32 and the period of one fine LSB in up to eight
  // bands, ascending. Both periods are interpolated linearly between them,
  // since 1/f is close to linear in the bank capacitance, and extrapolated
  // beyond the end entries.
  parameter integer bands = 5 from [2:8];
  parameter real band_1 = 0 from [0:255];
  parameter real band_2 = 30 from [0:255];
  parameter real band_3 = 31 from [0:255];
  parameter real band_4 = 32 from [0:255];
  parameter real band_5 = 128 from [0:255];
  parameter real band_6 = 192 from [0:255];
  parameter real band_7 = 224 from [0:255];
  parameter real band_8 = 255 from [0:255];
  parameter real freq_1 = 8.623035e9 from (0:inf);
  parameter real freq_2 = 5.108504e9 from (0:inf);
  parameter real freq_3 = 5.029992e9 from (0:inf);
  parameter real freq_4 = 4.952282e9 from (0:inf);
  parameter real freq_5 = 1.932868e9 from (0:inf);
  parameter real freq_6 = 1.5e9 from (0:inf);
  parameter real freq_7 = 1.3e9 from (0:inf);
  parameter real freq_8 = 1.2e9 from (0:inf);
  parameter real fine_1 = 9.5079e-14 from (0:inf);   // s per fine LSB
  parameter real fine_2 = 9.5079e-14 from (0:inf);
  parameter real fine_3 = 9.5079e-14 from (0:inf);
  parameter real fine_4 = 9.5079e-14 from (0:inf);
  parameter real fine_5 = 9.5079e-14 from (0:inf);
  parameter real fine_6 = 9.5079e-14 from (0:inf);
  parameter real fine_7 = 9.5079e-14 from (0:inf);
  parameter real fine_8 = 9.5079e-14 from (0:inf);

  // COARSE PLATES
  // A coarse cell switched off leaves its plate low, and the ring runs
  // fast by lag_amplitude of the band step, decaying with lag_tau. A cell
  // switched on pulls its plate down at once, so a slower band has no lag.
  parameter real lag_amplitude = 0 from [0:inf);
  parameter real lag_tau = 2.9e-9 from (0:inf);

  parameter real f_ref = 250e6 from (0:inf);
  parameter real ref_edge = 0;                    // s, a rising reference edge
  parameter real phase_start = 0;                 // div cycles ahead of the reference
  parameter real closing = 0;                     // s, phase held until then
  parameter real ratio = 0 from [0:inf);          // 0 takes N from the m inputs
  parameter real sharpness = 100 from (0:inf);
  parameter real restart_rate = 2e10 from (0:inf);  // 1/s, phase pull while div_restart is high
  parameter real restart_delay = 0;                 // s, div late on the reference after a restart
  parameter real restart_phase = 0 from [0:1);      // of an f/2 period, added to the delay
                                                    // and to V(restart_offset) (1 V = one period)
  parameter real count_sharpness = 1000 from (0:inf); // 1/edge, slope of a counter bit at its step
  parameter real count_start = 0.5;                 // edges counted before the run

  real supply, coarse, fine, period, step, frequency, divide, drift, cycles, ahead, gate, restart, edges;
  real band_a, band_b, period_a, period_b, step_a, step_b, base, behind_restart;

  analog function real segment;
    input code, band_a, band_b, value_a, value_b;
    real code, band_a, band_b, value_a, value_b;
    segment = value_a + (code - band_a) * (value_b - value_a) / (band_b - band_a);
  endfunction

  // Bit i of floor(edges): low while edges mod 2^(i+1) lies in (0, 2^i).
  // The scale makes every bit step over the same fraction of an edge.
  analog function real count_bit;
    input edges, weight, sharpness;
    real edges, weight, sharpness;
    count_bit = 0.5 * (1 - tanh(sharpness * weight / `M_PI * sin(`M_PI * edges / weight)));
  endfunction

  analog begin
    supply = max(V(vdd, vss), 1e-3);

    // CODES
    coarse = (V(coarse_0, vss) + 2 * V(coarse_1, vss) + 4 * V(coarse_2, vss) + 8 * V(coarse_3, vss)
            + 16 * V(coarse_4, vss) + 32 * V(coarse_5, vss) + 64 * V(coarse_6, vss)
            + 128 * V(coarse_7, vss)) / supply;
    fine = (8 * (V(fine_therm_0, vss) + V(fine_therm_1, vss) + V(fine_therm_2, vss) + V(fine_therm_3, vss)
               + V(fine_therm_4, vss) + V(fine_therm_5, vss) + V(fine_therm_6, vss))
            + 4 * V(fine_bin_2, vss) + 2 * V(fine_bin_1, vss) + V(fine_bin_0, vss)) / supply;
    if (ratio > 0)
      divide = ratio;
    else
      divide = max(2 * (V(m_0, vss) + 2 * V(m_1, vss) + 4 * V(m_2, vss) + 8 * V(m_3, vss)) / supply, 2);

    // PERIOD
    // The segment is the first pair of entries whose upper band lies above
    // the code, or the last pair.
    band_a = band_1; band_b = band_2; period_a = 1 / freq_1; period_b = 1 / freq_2; step_a = fine_1; step_b = fine_2;
    if (bands > 2 && coarse >= band_2) begin
      band_a = band_2; band_b = band_3; period_a = 1 / freq_2; period_b = 1 / freq_3; step_a = fine_2; step_b = fine_3;
    end
    if (bands > 3 && coarse >= band_3) begin
      band_a = band_3; band_b = band_4; period_a = 1 / freq_3; period_b = 1 / freq_4; step_a = fine_3; step_b = fine_4;
    end
    if (bands > 4 && coarse >= band_4) begin
      band_a = band_4; band_b = band_5; period_a = 1 / freq_4; period_b = 1 / freq_5; step_a = fine_4; step_b = fine_5;
    end
    if (bands > 5 && coarse >= band_5) begin
      band_a = band_5; band_b = band_6; period_a = 1 / freq_5; period_b = 1 / freq_6; step_a = fine_5; step_b = fine_6;
    end
    if (bands > 6 && coarse >= band_6) begin
      band_a = band_6; band_b = band_7; period_a = 1 / freq_6; period_b = 1 / freq_7; step_a = fine_6; step_b = fine_7;
    end
    if (bands > 7 && coarse >= band_7) begin
      band_a = band_7; band_b = band_8; period_a = 1 / freq_7; period_b = 1 / freq_8; step_a = fine_7; step_b = fine_8;
    end
    base = segment(coarse, band_a, band_b, period_a, period_b);
    step = segment(coarse, band_a, band_b, step_a, step_b);

    // The node behind holds the base period less its lagged copy, in ps.
    // It is left open in the deck and starts from 0 V with uic. A step to a
    // slower band is let go within 50 ps, so only faster steps lag, whatever
    // the code lines do at the start.
    I(behind) <+ 1e-9 * (ddt(V(behind)) + V(behind) / lag_tau + max(V(behind), 0) / 50e-12 - 1e12 * ddt(base));
    period = max(base + lag_amplitude * min(1e-12 * V(behind), 0) + (fine - 32) * step, 1e-12);
    frequency = 1 / period;

    // DIVIDED PHASE
    // The phase node holds the divided phase less the reference's, in cycles,
    // so it stays small against the relative tolerance over a long run. It
    // must be left open in the deck, and it starts from 0 V with uic.
    // div_restart pulls the phase to a whole div cycle of the delayed
    // reference less the restart's lag, so the next div edge follows a
    // reference edge by restart_delay and restart_phase of an f/2 period,
    // as div_counter's release on an edge of f/2 leaves it. restart_offset
    // moves that phase during a run, so one start-up serves several hops.
    cycles = V(phase) + phase_start;
    ahead = cycles + f_ref * 1e-12 * V(ref_delay, vss);
    restart = min(max(V(div_restart, vss) / supply, 0), 1);
    behind_restart = (restart_delay + (restart_phase + V(restart_offset, vss)) * 2 / frequency) * frequency / divide;
    if ($abstime < closing)
      drift = 0;
    else
      drift = frequency / divide - f_ref - restart_rate * restart * sin(2 * `M_PI * (ahead + behind_restart)) / (2 * `M_PI);
    I(phase) <+ 1e-9 * (ddt(V(phase)) - drift);

    // FREQUENCY COUNTER
    // The count node holds the f/2 edges counted while count_gate is high,
    // with no clear. It is left open and starts from 0 V with uic. The
    // count starts half an edge in, since a whole count would leave every
    // bit halfway between its levels.
    gate = min(max(V(count_gate, vss) / supply, 0), 1);
    I(count) <+ 1e-9 * (ddt(V(count)) - 0.5 * gate * frequency);
    edges = V(count) + count_start;
    V(freq_count_0, vss) <+ V(vdd, vss) * count_bit(edges, 1, count_sharpness);
    V(freq_count_1, vss) <+ V(vdd, vss) * count_bit(edges, 2, count_sharpness);
    V(freq_count_2, vss) <+ V(vdd, vss) * count_bit(edges, 4, count_sharpness);
    V(freq_count_3, vss) <+ V(vdd, vss) * count_bit(edges, 8, count_sharpness);
    V(freq_count_4, vss) <+ V(vdd, vss) * count_bit(edges, 16, count_sharpness);
    V(freq_count_5, vss) <+ V(vdd, vss) * count_bit(edges, 32, count_sharpness);
    V(freq_count_6, vss) <+ V(vdd, vss) * count_bit(edges, 64, count_sharpness);
    V(freq_count_7, vss) <+ V(vdd, vss) * count_bit(edges, 128, count_sharpness);
    V(freq_count_8, vss) <+ V(vdd, vss) * count_bit(edges, 256, count_sharpness);
    V(freq_count_9, vss) <+ V(vdd, vss) * count_bit(edges, 512, count_sharpness);

    // OUTPUTS
    // lead is the time by which the div edge leads the reference edge, in ps,
    // and ref_delay delays the reference edges, in ps. freq is the DCO
    // frequency in GHz, which the phase does not give while m changes or a
    // restart pulls it.
    V(freq, vss) <+ 1e-9 * frequency;
    ahead = ahead - floor(ahead + 0.5);
    V(lead, vss) <+ 1e12 * ahead * divide / frequency;
    V(div, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * sin(2 * `M_PI * (f_ref * ($abstime - ref_edge) + cycles))));
    V(clk, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(sharpness * sin(2 * `M_PI * divide * (f_ref * ($abstime - ref_edge) + cycles))));
  end
endmodule
