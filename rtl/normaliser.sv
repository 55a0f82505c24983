// Loop-gain normalisation by a fine-code pattern and a least-squares slope fit.
module normaliser (
  input  logic              clk,
  input  logic              start,
  input  logic              abort,
  input  logic [2:0]        ratio_index,  // (N - 10) / 2
  input  logic signed [5:0] error,        // half TDC cells
  input  logic              saturated,
  input  logic [5:0]        code,         // integer part of the held integrator
  output logic signed [4:0] offset,
  output logic              recentre,     // run the loop between two patterns
  output logic              done,
  output logic              fail,
  output logic [15:0]       kp,
  output logic [15:0]       ki
);

  `include "loop_gains.svh"

  typedef enum logic [2:0] {Idle, Pattern, Recentre, Check, Products, Divide, Scale} state_t;

  // PATTERN SIZE
  // The code steps by -m_down for L cycles, +m_up for 2L and -m_down for L.
  // Away from the ends both are 8 and four patterns run back to back, each
  // ending where the next begins. In an end band the step on the side of
  // the rail is cut to what is left (the top one LSB short of 63, so that
  // the fractional bits never clamp). The phase then drifts over a pattern,
  // so the loop runs between patterns to bring it back, eight patterns are
  // averaged, and L starts at half its value.
  localparam logic [3:0] Step = 4'd8;
  localparam int         RecentreLimit = 127;

  state_t                    state;
  logic [3:0]                half;         // L, the half segment, n = 2L
  logic [1:0]                retries;
  logic [2:0]                pattern;
  logic                      end_band;
  logic [1:0]                closing;      // 1: take the sample after a pattern's last
                                           // step, 2: wait for it
  logic [5:0]                position;
  logic [5:0]                sample_position;
  logic                      sample_first, sample_closing, sample_valid;
  logic                      fresh;        // the next position 0 starts a new run
  logic [3:0]                m_up, m_down;
  logic [7:0]                step_total;   // sum of m_up + m_down over the patterns
  logic [6:0]                recentre_timer;
  logic [2:0]                centred;
  logic signed [19:0]        sum_up, sum_down;
  logic signed [5:0]         weight_up, weight_down;
  logic [5:0]                peak;
  logic                      clipped;
  logic [5:0]                magnitude;
  logic [10:0]               denominator_full;
  logic [9:0]                denominator_half;
  logic [10:0]               half_weights;
  logic [19:0]               denominator_product;
  logic signed [11:0]        product_up, product_down;
  logic [4:0]                count;        // bit of the serial products and the division
  logic signed [31:0]        slope_sum;    // below 2^31 in magnitude for any sums
  logic [27:0]               factor;       // denominator product times the summed steps
  logic [31:0]               remainder;
  logic [15:0]               dividend_low;
  logic [32:0]               shifted;
  logic [15:0]               quotient;
  logic [15:0]               gain_numerator, kp_nominal, ki_nominal;
  logic                      overflow;
  logic [2:0]                last_pattern;
  logic [3:0]                length;       // L at the nominal G of the ratio
  logic                      starts_in_end;

  assign m_down       = (code < 6'd8) ? 4'(code) : Step;
  assign m_up         = (code > 6'd62) ? 4'd0 : (code > 6'd54) ? 4'(6'd62 - code) : Step;
  assign last_pattern = end_band ? 3'd7 : 3'd3;
  assign length        = PatternHalf[4 * ratio_index +: 4];
  assign starts_in_end = code < 6'd8 || code > 6'd54;

  // LEAST-SQUARES WEIGHTS
  // Sums of the squared weights 2i - L over a segment of L + 1 samples, for
  // the whole segment (n = 2L) and for the two half segments together.
  always_comb begin
    case (half)
      4'd1:    begin denominator_full = 11'd8;    denominator_half = 10'd4;   denominator_product = 20'd32;     end
      4'd2:    begin denominator_full = 11'd40;   denominator_half = 10'd16;  denominator_product = 20'd640;    end
      4'd3:    begin denominator_full = 11'd112;  denominator_half = 10'd40;  denominator_product = 20'd4480;   end
      4'd4:    begin denominator_full = 11'd240;  denominator_half = 10'd80;  denominator_product = 20'd19200;  end
      4'd5:    begin denominator_full = 11'd440;  denominator_half = 10'd140; denominator_product = 20'd61600;  end
      4'd6:    begin denominator_full = 11'd728;  denominator_half = 10'd224; denominator_product = 20'd163072; end
      4'd7:    begin denominator_full = 11'd1120; denominator_half = 10'd336; denominator_product = 20'd376320; end
      default: begin denominator_full = 11'd1632; denominator_half = 10'd480; denominator_product = 20'd783360; end
    endcase
  end

  // The sample read at an edge is the one taken at the edge before, so the
  // weights follow the pattern position one cycle late. Back to back, the
  // sample where one pattern ends and the next begins belongs to both half
  // segments, and its weights -L and +L cancel.
  always_comb begin
    logic signed [6:0] p, l;
    p = $signed({1'b0, sample_position});
    l = $signed({3'b0, half});
    weight_up   = '0;
    weight_down = '0;
    if (sample_closing)
      weight_up = 6'(l);
    else if (sample_position == 0)
      weight_up = sample_first ? 6'(-l) : 6'sd0;
    else if (p <= l)
      weight_up = 6'(2 * p - l);
    else if (p >= 3 * l)
      weight_up = 6'(2 * (p - 3 * l) - l);
    if (!sample_closing && p >= l && p <= 3 * l)
      weight_down = 6'(2 * (p - l) - 2 * l);
  end

  // PATTERN
  always_comb begin
    offset = '0;
    if (state == Pattern && closing == 2'd0) begin
      if (position < 6'(half) || position >= 6'(3 * half))
        offset = -$signed({1'b0, m_down});
      else
        offset = $signed({1'b0, m_up});
    end
  end

  assign recentre  = state == Recentre;
  assign half_weights = {1'b0, denominator_half};
  assign magnitude    = error < 0 ? 6'(-error) : 6'(error);
  assign product_up   = 12'(weight_up) * 12'(error);
  assign product_down = 12'(weight_down) * 12'(error);

  // No reset: the sequencer holds abort high from its own reset, so the
  // first edge brings every run back to Idle.
  always_ff @(posedge clk) begin
    begin
      done <= 1'b0;
      if (abort) begin
        state        <= Idle;
        sample_valid <= 1'b0;
      end else begin
        case (state)
          Idle:
            if (start) begin
              state        <= Pattern;
              end_band     <= starts_in_end;
              half         <= (starts_in_end && length > 4'd1) ? (length + 4'd1) >> 1 : length;
              retries      <= '0;
              begin_run();
              fail         <= 1'b0;
            end

          // PATTERNS
          Pattern: begin
            if (closing == 2'd0) begin
              sample_position <= position;
              sample_first    <= position == 0 && fresh;
              sample_closing  <= 1'b0;
              sample_valid    <= 1'b1;
              if (position == 6'(4 * half - 1)) begin
                position   <= '0;
                fresh      <= 1'b0;
                step_total <= step_total + 8'(m_up) + 8'(m_down);
                if (end_band || pattern == last_pattern)
                  closing <= 2'd1;
                else
                  pattern <= pattern + 3'd1;
              end else begin
                position <= position + 6'd1;
                if (position == 0)
                  fresh <= 1'b0;
              end
            end else if (closing == 2'd1) begin
              sample_first   <= 1'b0;
              sample_closing <= 1'b1;
              sample_valid   <= 1'b1;
              closing        <= 2'd2;
            end
            if (sample_valid) begin
              sum_up   <= sum_up + 20'(product_up);
              sum_down <= sum_down + 20'(product_down);
              if (magnitude > peak)
                peak <= magnitude;
              if (saturated)
                clipped <= 1'b1;
              if (sample_closing) begin
                sample_valid <= 1'b0;
                closing      <= '0;
                if (pattern == last_pattern)
                  state <= Check;
                else begin
                  state          <= Recentre;
                  pattern        <= pattern + 3'd1;
                  recentre_timer <= '0;
                  centred        <= '0;
                end
              end
            end
          end

          // RE-CENTRING
          // The loop runs until |e| <= 1 cell for 8 cycles. One that takes
          // longer than 128 cycles spoils the reading like a clip.
          Recentre: begin
            recentre_timer <= recentre_timer + 7'd1;
            centred        <= (error >= -6'sd2 && error <= 6'sd2) ? centred + 3'd1 : 3'd0;
            if (centred == 3'd7) begin
              state    <= Pattern;
              position <= '0;
              fresh    <= 1'b1;
            end else if (recentre_timer == 7'(RecentreLimit)) begin
              clipped <= 1'b1;
              state   <= Check;
            end
          end

          // SWEEP SIZE
          // A clipped sweep is run again at half the length, and one under
          // 2.5 cells at twice the length, at most three times. A reading
          // that still clips is never stored: it fails.
          Check:
            if (retries != 2'd3 && clipped && half > 4'd1) begin
              half    <= half >> 1;
              retries <= retries + 2'd1;
              state   <= Pattern;
              begin_run();
            end else if (retries != 2'd3 && !clipped && peak < 6'd5 && half < 4'd8) begin
              half    <= (half > 4'd4) ? 4'd8 : half << 1;
              retries <= retries + 2'd1;
              state   <= Pattern;
              begin_run();
            end else if (clipped) begin
              fail  <= 1'b1;
              done  <= 1'b1;
              state <= Idle;
              begin_run();
            end else begin
              slope_sum                 <= '0;
              factor                    <= '0;
              {remainder, dividend_low} <= '0;
              count                     <= '0;
              state                     <= Products;
            end

          // SLOPE AND NUMERATOR
          // Both are shift-and-add products taken a bit a cycle, most
          // significant first, side by side:
          //   slope_sum = sum_up * full - sum_down * half (cycles 0 to 10)
          //   factor    = product of the two * step_total (cycles 0 to 7)
          //   numerator = factor * G nominal, 48 bits in remainder and
          //               dividend_low (cycles 8 to 23)
          Products: begin
            count <= count + 5'd1;
            if (count <= 5'd10)
              slope_sum <= (slope_sum <<< 1)
                         + (denominator_full[5'd10 - count] ? 32'(sum_up) : 32'sd0)
                         - (half_weights[5'd10 - count] ? 32'(sum_down) : 32'sd0);
            if (count <= 5'd7)
              factor <= (factor << 1) + (step_total[3'd7 - 3'(count)] ? 28'(denominator_product) : 28'd0);
            else if (count <= 5'd23)
              {remainder, dividend_low} <= ({remainder, dividend_low} << 1)
                                         + (gain_numerator[4'd15 - 4'(count - 5'd8)] ? 48'(factor) : 48'd0);
            else begin
              // The slope difference is G times the summed steps, 64 LSB for
              // four patterns of +8 and -8, so the numerator drops 6 bits.
              if (slope_sum <= 0) begin
                fail  <= 1'b1;
                done  <= 1'b1;
                state <= Idle;
              end else begin
                {remainder, dividend_low} <= {remainder, dividend_low} >> 6;
                overflow <= ({remainder, dividend_low} >> 22) >= 48'(slope_sum);
                quotient <= '0;
                count    <= '0;
                state    <= Divide;
              end
              begin_run();
            end
          end

          // GAIN RATIO
          // quotient = G nominal / G measured, 12 fractional bits.
          Divide: begin
            if (shifted >= 33'(slope_sum)) begin
              remainder <= 32'(shifted - 33'(slope_sum));
              quotient  <= {quotient[14:0], 1'b1};
            end else begin
              remainder <= shifted[31:0];
              quotient  <= {quotient[14:0], 1'b0};
            end
            dividend_low <= dividend_low << 1;
            count        <= count + 5'd1;
            if (count == 5'd15) begin
              remainder <= '0;
              slope_sum <= '0;
              count     <= '0;
              state     <= Scale;
            end
          end

          // GAINS
          // Nominal gains times the quotient, a quotient bit a cycle, in the
          // registers of the remainder and the slope. The quotient turns
          // round once, so it is whole again at the end.
          Scale: begin
            count    <= count + 5'd1;
            quotient <= {quotient[14:0], quotient[15]};
            if (count <= 5'd15) begin
              remainder <= (remainder << 1) + (quotient[15] ? 32'(kp_nominal) : 32'd0);
              slope_sum <= (slope_sum <<< 1) + (quotient[15] ? 32'(ki_nominal) : 32'd0);
            end else begin
              if (overflow || quotient < 16'd1024 || quotient > 16'd16384)
                fail <= 1'b1;
              done  <= 1'b1;
              state <= Idle;
            end
          end

          default: state <= Idle;
        endcase
      end
    end
  end

  // The sums and counters of a run of patterns start clear. A reading keeps
  // them until its products are taken.
  task automatic begin_run();
    pattern      <= '0;
    position     <= '0;
    closing      <= '0;
    fresh        <= 1'b1;
    sample_valid <= 1'b0;
    step_total   <= '0;
    sum_up       <= '0;
    sum_down     <= '0;
    peak         <= '0;
    clipped      <= 1'b0;
  endtask

  // Long division, one quotient bit a cycle, with no shifter on the divisor.
  assign shifted        = {remainder, dividend_low[15]};
  assign gain_numerator = GainNumerator[16 * ratio_index +: 16];
  assign kp             = (remainder[31:28] != 0) ? 16'hffff : remainder[27:12];
  assign ki             = (slope_sum[31:28] != 0) ? 16'hffff : slope_sum[27:12];
  assign kp_nominal     = KpNominal[16 * ratio_index +: 16];
  assign ki_nominal     = KiNominal[16 * ratio_index +: 16];

endmodule
