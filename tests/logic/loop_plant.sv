// Behavioural DCO, dividers, TDC and frequency counter around the loop logic.
`timescale 1ps / 1ps

module loop_plant (
  input  logic        ref_clk,
  input  logic        enable_n,
  input  logic [7:0]  coarse,
  input  logic [6:0]  fine_therm,
  input  logic [2:0]  fine_bin,
  input  logic [3:0]  m,
  input  logic        count_gate,
  input  logic        div_restart,
  input  logic [2:0]  tdc_dither,
  output logic [15:0] tdc_code,
  output logic [9:0]  freq_count
);

  localparam real RefPeriod  = 4.0e-9;
  localparam real CoarseStep = 31.5;  // fine LSB per coarse LSB

  // PARAMETER SET
  // 1/f = base + slope * (fine + coarse capacitance), so the fine slope in Hz
  // grows with f squared.
  real base = 1.032e-10;      // s, 1/f at band 0, fine 0
  real slope = 9.6e-14;       // s per fine LSB
  real cell_delay = 10.3e-12;  // TDC cell
  real disturbance = 0.0;     // relative frequency offset
  real scale = 1.0;           // node capacitance, fixed load included, as with temperature
  real restart_delay = 0.0;   // s, from the reference edge to the restarted div edge
  real jitter = 0.0;          // s rms, on the div edge at the TDC
  int  seed = 11;
  real weight_error [8] = '{0.0, 1.0, -1.5, 2.0, -2.5, 3.0, -2.0, 1.5};  // fine LSB

  // STATE
  real         phase = 0.0;   // DCO cycles since time 0
  real         mark = 0.0;    // phase of the last div edge before a restart or ratio change
  real         frequency = 0.0;
  int          ratio = 20;
  int          count = 717;   // the counter has no clear
  int          cycle = 0;
  logic        gate_held = 1'b0, restart_held = 1'b0;
  logic [2:0]  dither_held = '0;
  real         phase_log [$];

  initial begin
    tdc_code   = 16'h00ff;
    freq_count = 10'(count);
  end

  function automatic real capacitance(input logic [7:0] band, input logic [6:0] therm,
                                      input logic [2:0] binary);
    real total;
    total = 8.0 * $countones(therm) + binary;
    for (int k = 0; k < 8; k++)
      if (band[k])
        total += CoarseStep * (2.0 ** k) + weight_error[k];
    return total;
  endfunction

  // Phase that the div edge leads the reference edge by, in DCO cycles
  function automatic real div_lead();
    real offset;
    offset = phase - mark;
    return offset - ratio * $floor(offset / ratio + 0.5);
  endfunction

  always @(posedge ref_clk) begin
    real previous, lead, delay;
    int  ones;

    // DCO AND COUNTER OVER THE CYCLE JUST ENDED
    previous = phase;
    phase    = phase + frequency * RefPeriod;
    if (gate_held)
      count += int'($floor(phase / 2.0) - $floor(previous / 2.0));
    phase_log.push_back(phase);
    cycle++;

    // DIVIDER
    if (restart_held)
      mark = phase + restart_delay * frequency;

    // TDC
    if (frequency > 0.0) begin
      lead  = div_lead();
      delay = lead / frequency + jitter * $dist_normal(seed, 0, 1000) / 1000.0;
      ones  = int'($floor(8.0 + delay / cell_delay + dither_held / 8.0));
    end else
      ones = 0;
    if (ones < 0)
      ones = 0;
    if (ones > 16)
      ones = 16;
    tdc_code <= #2000 16'((32'd1 << ones) - 1);
    freq_count <= #100 10'(count);

    // CODES FOR THE NEXT CYCLE
    #1;
    if (2 * m != ratio) begin
      mark  = mark + ratio * $floor((phase - mark) / ratio);
      ratio = 2 * m;
    end
    gate_held    = count_gate;
    restart_held = div_restart;
    dither_held  = tdc_dither;
    if (enable_n)
      frequency = 0.0;
    else
      frequency = (1.0 + disturbance) / (scale * (base + slope * capacitance(coarse, fine_therm, fine_bin)));
  end

endmodule
