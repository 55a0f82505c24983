// PI loop filter with a first-order sigma-delta on the fine code.
module loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [1:0]        command,
  input  logic signed [8:0] error,      // sixteenths of a TDC cell
  input  logic [15:0]       kp,         // 12 fractional bits
  input  logic [15:0]       ki,         // 16 fractional bits
  input  logic              bump,
  input  logic [15:0]       bump_kp,    // Kp,acq - Kp, 12 fractional bits
  input  logic [5:0]        preset,
  input  logic              walk,
  input  logic              walk_up,
  input  logic [15:0]       walk_step,  // fine LSB, 10 fractional bits
  input  logic signed [4:0] offset,
  output logic [21:0]       integ,      // fine LSB, 16 fractional bits
  output logic [5:0]        fine,
  output logic [6:0]        fine_therm,
  output logic [2:0]        fine_bin
);

  `include "filter.svh"

  localparam int Frac  = 16;
  localparam int Width = 28;
  localparam logic signed [Width-1:0] Top = Width'(63) <<< Frac;

  logic [Frac-1:0]          accum;
  logic signed [8:0]        error_before;
  logic signed [25:0]       ki_term;
  logic signed [25:0]       kp_term;
  logic signed [25:0]       bump_term;
  logic signed [Width-1:0]  bump_shifted;
  logic signed [Width-1:0]  kp_shifted, integ_base, integ_sum, integ_next, y_sum, y;
  logic signed [Width-1:0]  held;
  logic [Frac:0]            dither;
  logic [6:0]               fine_sum;
  logic [5:0]               fine_next;

  function automatic logic signed [Width-1:0] clamp(input logic signed [Width-1:0] value);
    if (value < 0)
      return '0;
    else if (value > Top)
      return Top;
    else
      return value;
  endfunction

  function automatic logic [6:0] thermometer(input logic [2:0] value);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (value > 3'(i));
  endfunction

  // PI SUM
  // The error carries four fractional bits, so KI lands on 20 bits and
  // drops four, and KP lands on the integrator's 16.
  assign ki_term    = error * $signed({1'b0, ki});
  assign kp_term    = error * $signed({1'b0, kp});
  assign kp_shifted = Width'(kp_term) <<< (Frac - 16);

  // On the first edge after acquisition the integrator takes over the part
  // of the last proportional step that the nominal gain drops, so the code
  // does not jump. The product comes from flops, off the path from the TDC.
  assign bump_term    = error_before * $signed({1'b0, bump_kp});
  assign bump_shifted = Width'(bump_term) <<< (Frac - 16);

  always_comb begin
    integ_base = $signed({6'b0, integ});
    if (walk)
      integ_base = walk_up ? integ_base - $signed({6'b0, walk_step, 6'b0})
                           : integ_base + $signed({6'b0, walk_step, 6'b0});
  end

  assign integ_sum  = integ_base + (Width'(ki_term) >>> 4) + (bump ? bump_shifted : 28'sd0);
  assign integ_next = clamp(integ_sum);
  assign y_sum      = integ_next + kp_shifted;

  // Pattern steps sit on the held integrator, both paths frozen.
  assign held = $signed({6'b0, integ}) + (Width'(offset) <<< Frac);

  always_comb begin
    if (command == FilterPattern)
      y = clamp(held);
    else
      y = clamp(y_sum);
  end

  // SIGMA-DELTA
  assign dither    = {1'b0, accum} + {1'b0, y[Frac-1:0]};
  assign fine_sum  = {1'b0, y[Frac+5:Frac]} + 7'(dither[Frac]);
  assign fine_next = fine_sum[6] ? 6'd63 : fine_sum[5:0];

  // STATE
  // The decoded code lines are registered as well, so they never glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine       <= 6'd32;  // mid-scale, as the FINE reset
      fine_therm <= 7'b0001111;
      fine_bin   <= '0;
    end else begin
      case (command)
        FilterRun, FilterPattern: begin
          fine       <= fine_next;
          fine_therm <= thermometer(fine_next[5:3]);
          fine_bin   <= fine_next[2:0];
        end
        FilterLoad: begin
          fine       <= preset;
          fine_therm <= thermometer(preset[5:3]);
          fine_bin   <= preset[2:0];
        end
        default: ;
      endcase
    end
  end

  // The integrator and the sigma-delta have no reset. Bypass, the mode
  // that reset sets, loads both from the preset on every edge.
  always_ff @(posedge clk) begin
    error_before <= error;
    case (command)
      FilterRun: begin
        integ <= integ_next[Frac+5:0];
        accum <= dither[Frac-1:0];
      end
      FilterPattern:
        accum <= dither[Frac-1:0];
      FilterLoad: begin
        integ <= {preset, Frac'(0)};
        accum <= '0;
      end
      default: ;
    endcase
  end

endmodule
