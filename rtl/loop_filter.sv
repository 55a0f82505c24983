// PI loop filter with a first-order sigma-delta on the fine code.
module loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [1:0]        mode,
  input  logic signed [4:0] error,
  input  logic [15:0]       kp,       // 12 fractional bits
  input  logic [15:0]       ki,       // 16 fractional bits
  input  logic [5:0]        preset,
  output logic [6:0]        fine_therm,
  output logic [2:0]        fine_bin
);

  `include "modes.svh"

  localparam int Frac  = 16;
  localparam int Width = 28;
  localparam logic signed [Width-1:0] Top = Width'(63) <<< Frac;

  logic [Frac+5:0]          integ;  // unsigned, 6 integer bits
  logic [Frac-1:0]          accum;
  logic signed [21:0]       ki_term;
  logic signed [21:0]       kp_term;
  logic signed [Width-1:0]  integ_sum, integ_next, y_sum, y;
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

  // PI SUM
  assign ki_term    = error * $signed({1'b0, ki});
  assign kp_term    = error * $signed({1'b0, kp});
  assign integ_sum  = $signed({6'b0, integ}) + Width'(ki_term);
  assign integ_next = clamp(integ_sum);
  assign y_sum      = integ_next + (Width'(kp_term) <<< (Frac - 12));
  assign y          = clamp(y_sum);

  // SIGMA-DELTA
  assign dither    = {1'b0, accum} + {1'b0, y[Frac-1:0]};
  assign fine_sum  = {1'b0, y[Frac+5:Frac]} + 7'(dither[Frac]);
  assign fine_next = fine_sum[6] ? 6'd63 : fine_sum[5:0];

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ      <= {6'd32, Frac'(0)};
      accum      <= '0;
      fine_therm <= 7'b0001111;  // mid-scale code 32, as the FINE reset
      fine_bin   <= '0;
    end else begin
      case (mode)
        ModeLock: begin
          integ      <= integ_next[Frac+5:0];
          accum      <= dither[Frac-1:0];
          fine_therm <= thermometer(fine_next[5:3]);
          fine_bin   <= fine_next[2:0];
        end
        ModeBypass: begin
          integ      <= {preset, Frac'(0)};
          accum      <= '0;
          fine_therm <= thermometer(preset[5:3]);
          fine_bin   <= preset[2:0];
        end
        default: ;
      endcase
    end
  end

  function automatic logic [6:0] thermometer(input logic [2:0] value);
    for (int i = 0; i < 7; i++)
      thermometer[i] = (value > 3'(i));
  endfunction

endmodule
