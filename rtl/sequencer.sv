// Start-up sequencer with band search, band walk, gain sets and failure handling.
module sequencer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [1:0]        mode,
  input  logic              start,         // CTRL write, lock with start-up
  input  logic              close,         // CTRL write, lock from the present codes
  input  logic              start_bit,
  input  logic              mode_write,    // any accepted CTRL write
  input  logic              ratio_change,
  input  logic [4:0]        ratio,
  input  logic [4:0]        ratio_next,    // RATIO after this edge
  input  logic              coarse_write,
  input  logic [7:0]        coarse_value,
  input  logic [7:0]        coarse_register,
  input  logic [5:0]        fine_register,
  input  logic              ring_running,
  input  logic [9:0]        freq_count,
  input  logic signed [5:0] error,
  input  logic              saturated,
  input  logic              lock,
  input  logic              lost,
  input  logic [21:0]       integ,
  input  logic [15:0]       kp_register,
  input  logic [15:0]       ki_register,
  input  logic              norm_done,
  input  logic              norm_recentre,
  input  logic              norm_fail,
  input  logic [15:0]       norm_kp,
  input  logic [15:0]       norm_ki,
  input  logic              status_read,
  output logic [7:0]        band,
  output logic [3:0]        m,
  output logic [1:0]        filter_command,
  output logic [5:0]        filter_preset,
  output logic              bump,
  output logic [15:0]       bump_kp,
  output logic              walk,
  output logic              walk_up,
  output logic [15:0]       walk_step,
  output logic [15:0]       kp,
  output logic [15:0]       ki,
  output logic              count_gate,
  output logic              div_restart,
  output logic              lock_enable,
  output logic              norm_start,
  output logic              norm_abort,
  output logic [2:0]        ratio_index,
  output logic              final_stage,
  output logic              cal_fail,
  output logic              lock_lost,
  output logic              calibrated,
  output logic [3:0]        state_code
);

  `include "modes.svh"
  `include "filter.svh"
  `include "loop_gains.svh"

  typedef enum logic [3:0] {
    Idle, Close, Ring, Search, Restart, Acquire, Track, Prepare, Normalise, Fail
  } state_t;

  localparam logic [15:0] StepDefault = 16'd32256;  // 31.5 fine LSB
  localparam logic [3:0]  BandZeroStep = 4'd15;
  localparam logic [7:0]  LastBand = 8'd255;        // slowest band
  // Acquisition, tracking and Close without lock end after 2.05 us (512
  // cycles), some four times what an acquisition takes after a hop.
  localparam logic [8:0]  WaitLimit = 9'd511;
  // A code on its rail in an end band with the error pushing past it for
  // 16 cycles is a loss of lock.
  localparam logic [3:0]  BeyondLimit = 4'd15;
  // A reachable target in an end band can take about 1000 cycles to close
  // its phase from the rail at 2 ps a cycle, so the time-out rests that
  // long while the code sits there with no slip.
  localparam logic [9:0]  RailHoldLimit = 10'd1000;
  localparam logic [8:0]  SeedOffset = 9'd32;       // fixed node load, in bands

  typedef enum logic [1:0] {Binary, Seed, SlopeLow, SlopeHigh} window_t;

  state_t             state;
  logic               calibrating;
  logic [2:0]         calibration_index;
  logic [2:0]         target_index;
  logic [5:0]         normalised;
  logic [5:0][15:0]   stored_kp, stored_ki;
  logic [7:0]         search_code;
  logic [3:0]         search_bit;
  logic [5:0]         timer;
  logic [9:0]         count_start, count, target, tolerance;
  logic               keep;
  logic [7:0]         trial;
  logic [3:0]         settle_count;
  logic [6:0]         dwell;
  logic [7:0]         last_band;
  logic [5:0]         last_fine;
  logic [7:0][15:0]   step_offset;  // learned step XOR StepDefault, zero from reset
  logic [7:0][15:0]   step_table;
  logic [2:0]         carry;
  logic [5:0]         integer_part;
  logic               want_up, want_down, walk_now, beyond;
  logic [2:0]         walk_holdoff;
  logic [6:0]         learn_timer;
  logic [2:0]         learn_index;
  logic               learn_up;
  logic [21:0]        learn_before;
  logic signed [22:0] learned;
  logic               lose;
  logic [15:0]        kp_base, ki_base;
  logic               railed;
  logic               closing;
  logic [8:0]         wait_timer;
  logic [9:0]         hold_timer;
  logic               rail_hold;
  logic               timed_out;
  logic               end_band, past_side, back_side, pushed_before, slip;
  logic [1:0]         slips;
  logic               gear_switch;
  logic [15:0]        kp_acquire;
  window_t            window;
  logic [5:0]         search_fine;
  logic [9:0]         slope_count;
  logic [5:0][15:0]   seed_band;    // 8 fractional bits
  logic [5:0][5:0]    seed_fine;
  logic [5:0][9:0]    seed_slope;   // counts over 8 bands
  logic [15:0]        seed_now, shift_now, shift_band;
  logic [5:0]         seed_fine_now;
  logic [9:0]         seed_slope_now;
  logic               shift_apply;
  logic [7:0]         seed_code;
  logic signed [10:0] seed_error;
  logic [9:0]         seed_distance;
  logic [13:0]        seed_scaled;
  logic [12:0]        slope_scaled;
  logic               seed_near, seed_far;
  logic [1:0]         seed_step;
  logic [8:0]         seed_moved;
  logic [7:0]         slope_low;
  logic               tracking_lock, walk_in_lock;
  logic [5:0]         lock_fine;
  logic signed [3:0]  walks_pending;
  logic               shift_busy, shift_down;
  logic [2:0]         shift_index, shift_use;
  logic [4:0]         shift_bit;
  logic [8:0]         shift_divisor;
  logic [16:0]        shift_dividend;
  logic [9:0]         shift_remainder, shift_trial;
  logic [11:0]        shift_quotient;
  logic [16:0]        shift_sum;
  logic               pass_end;
  logic signed [3:0]  walk_count, pass_count;
  logic               waiting, time_out;
  logic [3:0]         beyond_count;
  logic               pushing;
  logic               store_gains;

  // RATIO IN USE
  assign target_index = 3'((ratio - 5'd10) >> 1);
  assign ratio_index  = calibrating ? calibration_index : target_index;
  assign target       = {1'b0, 4'd5 + 4'(ratio_index), 5'd0};  // 16 N
  assign tolerance    = SearchTolerance[10 * ratio_index +: 10];
  assign final_stage  = !calibrating && state == Track || closing;
  assign calibrated   = &normalised;
  assign state_code   = 4'(state);

  // The modulus leaves the logic from a flop. It follows a RATIO write on
  // the write's edge, and a calibration stage a cycle after it begins, well
  // ahead of the divider restart.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      m <= 4'd10;
    else
      m <= (calibrating && state != Idle) ? 4'd5 + 4'(calibration_index) : ratio_next[4:1];
  end

  // The loop closes on the edge after the CTRL write, while the state is
  // still on its way to Close, as it did before the sequencer was added.
  assign closing = state == Close || state == Idle && mode == ModeLock && !start_bit;

  // GAINS
  // A loop closed from the present codes runs on KP and KI until the
  // start-up has stored a set for the ratio.
  always_comb begin
    if (normalised[ratio_index]) begin
      kp_base = stored_kp[ratio_index];
      ki_base = stored_ki[ratio_index];
    end else if (closing) begin
      kp_base = kp_register;
      ki_base = ki_register;
    end else begin
      kp_base = KpNominal[16 * ratio_index +: 16];
      ki_base = KiNominal[16 * ratio_index +: 16];
    end
  end

  assign kp_acquire = kp_base >= 16'h8000 ? 16'hffff : kp_base << 1;
  assign kp = state != Acquire ? kp_base : kp_acquire;
  assign ki = state != Acquire ? ki_base : ki_base >= 16'h8000 ? 16'hffff : ki_base << 1;

  // On the first edge at the nominal gains the integrator takes
  // (Kp,acq - Kp)·e of the last acquisition sample, the part of that
  // proportional step that the new gain no longer gives. The switch edge
  // itself runs at the acquisition gains, so the code stays continuous.
  // The difference is zero on every other edge, so the filter's bump
  // product does not toggle with the error in lock.
  assign bump_kp = gear_switch ? kp_acquire - kp_base : 16'd0;

  // SEARCH STEP
  assign count = freq_count - count_start;
  assign keep  = count >= target;
  assign trial = search_code | (8'd1 << search_bit);

  // BAND WALK
  // The step for a carry into bit k is kept apart for each k, since the
  // binary weights differ there.
  assign integer_part = integ[21:16];
  assign want_up      = integer_part >= 6'd59;
  assign want_down    = integer_part <= 6'd4;

  always_comb begin
    carry = '0;
    for (int i = 7; i >= 0; i--)
      if (walk_up ? band[i] == 1'b0 && (band & ((8'd1 << i) - 8'd1)) == ((8'd1 << i) - 8'd1)
                  : band[i] == 1'b1 && (band & ((8'd1 << i) - 8'd1)) == '0)
        carry = 3'(i);
  end

  // In an end band the walk holds and the fine code uses its whole range,
  // so a lock at fine 0 to 7 in band 0 stays a lock.
  always_comb begin
    walk_now = 1'b0;
    walk_up  = want_up;
    if (mode == ModeLock && (state == Acquire || state == Track) && walk_holdoff == 0) begin
      if (want_up && band != LastBand || want_down && band != 8'd0)
        walk_now = 1'b1;
    end else if (mode == ModeLock && state == Prepare) begin
      walk_up  = integer_part > 6'd54;
      walk_now = (integer_part > 6'd54 && band != LastBand) || (integer_part < 6'd8 && band != 8'd0);
    end
  end

  assign walk       = walk_now;
  assign step_table = step_offset ^ {8{StepDefault}};
  assign walk_step  = step_table[carry];
  assign learned    = learn_up ? $signed({1'b0, learn_before}) - $signed({1'b0, integ})
                               : $signed({1'b0, integ}) - $signed({1'b0, learn_before});

  // LOSS OF LOCK AND RAIL
  // Past an end band the code sits on its rail and the error keeps pushing
  // beyond it: negative in band 0 (faster wanted), positive in band 255.
  assign railed  = band == 8'd0 && integ == '0 || band == LastBand && integer_part == 6'd63;
  assign pushing = railed && (band == 8'd0 ? error < -6'sd2 : error > 6'sd2);
  assign beyond  = beyond_count == BeyondLimit;
  assign lose    = (state == Track || closing) && (lost || beyond && lock);

  // SLIPS
  // A ring that cannot reach the target slips a cycle every 49 to 142
  // reference cycles (2% to 0.7% short at ss), and the saturated error
  // turns over from the far side to the near side in one cycle. A
  // reachable target closes from the rail without one.
  assign end_band  = band == 8'd0 || band == LastBand;
  assign past_side = saturated && (band == 8'd0 ? error < 0 : error > 0);
  assign back_side = saturated && (band == 8'd0 ? error > 0 : error < 0);
  assign slip      = (state == Acquire || state == Track) && end_band && pushed_before && back_side
                     && railed;

  // TIME-OUT
  assign waiting   = (state == Acquire || state == Track || state == Close) && !lock;
  assign rail_hold = railed && past_side && slips == 0 && hold_timer != RailHoldLimit
                     && (state == Acquire || state == Track);
  assign time_out  = waiting && !rail_hold && wait_timer == WaitLimit;

  // SEED WINDOW
  // A correct seed counts within one count of 16 N at its own fine code. A
  // seed more than that count and two bands off goes to the full search,
  // and one nearer moves by the rounded number of bands.
  // Reads and writes of the stored seeds decode the index once per entry.
  always_comb begin
    seed_now       = '0;
    seed_fine_now  = '0;
    seed_slope_now = '0;
    shift_now      = '0;
    for (int k = 0; k < 6; k++) begin
      if (target_index == 3'(k)) begin
        seed_now       = seed_band[k];
        seed_fine_now  = seed_fine[k];
        seed_slope_now = seed_slope[k];
      end
      if (shift_index == 3'(k))
        shift_now = seed_band[k];
    end
  end

  assign seed_code     = seed_now[15:8] + 8'(seed_now[7] && seed_now[15:8] != 8'd255);
  assign seed_error    = $signed({1'b0, count}) - $signed({1'b0, target});
  assign seed_distance = seed_error < 0 ? 10'(-seed_error) : 10'(seed_error);
  assign seed_near     = seed_distance <= 10'd1;
  assign seed_far      = {seed_distance - 10'd1, 2'b0} > {2'b0, seed_slope_now};
  assign seed_scaled   = {seed_distance, 4'b0};
  assign slope_scaled  = {3'b0, seed_slope_now};

  always_comb begin
    if (seed_scaled < 14'(slope_scaled))
      seed_step = 2'd0;
    else if (seed_scaled < 14'(slope_scaled) + 14'(slope_scaled << 1))
      seed_step = 2'd1;
    else if (seed_scaled < 14'(slope_scaled) + 14'(slope_scaled << 2))
      seed_step = 2'd2;
    else
      seed_step = 2'd3;
  end

  // A count above 16 N is a ring too fast, so the band moves up.
  assign seed_moved = seed_error > 0 ? {1'b0, band} + 9'(seed_step) : {1'b0, band} - 9'(seed_step);

  // The slope windows sit 8 bands apart around the band found.
  assign slope_low = search_code < 8'd4 ? 8'd0 : search_code > 8'd251 ? 8'd247 : search_code - 8'd4;

  // SEED UPKEEP
  // In lock the seed of the ratio in use follows the codes. A walk there
  // moves every other stored band by (s_k + 32)/(s_use + 32) bands, since
  // temperature scales the whole node capacitance alike. The quotients run
  // a bit a cycle, one ratio after another.
  assign tracking_lock = !calibrating && state == Track && lock && mode == ModeLock;
  assign walk_in_lock  = tracking_lock && walk_now;
  assign lock_fine     = integer_part + 6'(integ[15] && integer_part != 6'd63);
  assign shift_apply   = shift_busy && shift_bit == 5'd18;
  assign pass_end      = shift_apply && shift_index == 3'd5;
  assign walk_count    = !walk_in_lock ? 4'sd0
                       : walk_up ? (walks_pending == 4'sd7 ? 4'sd0 : 4'sd1)
                                 : (walks_pending == -4'sd7 ? 4'sd0 : -4'sd1);
  assign pass_count    = !pass_end ? 4'sd0 : shift_down ? -4'sd1 : 4'sd1;
  assign shift_trial   = {shift_remainder[8:0], shift_dividend[16]};
  assign shift_sum     = shift_down ? {1'b0, shift_now} - {5'b0, shift_quotient}
                                    : {1'b0, shift_now} + {5'b0, shift_quotient};
  assign shift_band    = shift_sum[16] ? (shift_down ? 16'd0 : 16'hff00)
                       : shift_sum[15:0] > 16'hff00 ? 16'hff00 : shift_sum[15:0];

  // FILTER AND LOCK CONTROL
  always_comb begin
    filter_command = FilterHold;
    filter_preset  = 6'd32;
    bump           = 1'b0;
    lock_enable    = 1'b0;
    norm_start     = 1'b0;
    // Bypass and hold act on the edge after the CTRL write, whatever the
    // state, as the filter did before the sequencer was added.
    if (mode == ModeBypass) begin
      filter_command = FilterLoad;
      filter_preset  = fine_register;
    end else if (mode == ModeHold)
      filter_command = FilterHold;
    else case (state)
      Idle:
        if (closing) begin
          filter_command = FilterRun;
          lock_enable    = 1'b1;
        end
      Close: begin
        filter_command = FilterRun;
        lock_enable    = 1'b1;
      end
      Ring:
        filter_command = FilterLoad;
      Search, Restart: begin
        filter_command = FilterLoad;
        filter_preset  = search_fine;
      end
      Acquire:
        filter_command = FilterRun;
      Track: begin
        filter_command = FilterRun;
        // A RATIO write has already changed the gains
        bump           = gear_switch && !ratio_change;
        lock_enable    = 1'b1;
      end
      Prepare:
        norm_start = !walk_now;
      // Between the patterns of an end band the loop runs to bring the
      // phase back to the middle of the TDC.
      Normalise:
        filter_command = norm_recentre ? FilterRun : FilterPattern;
      Fail: begin
        filter_command = FilterLoad;
        filter_preset  = last_fine;
      end
      default: ;
    endcase
  end

  assign norm_abort = state != Normalise && state != Prepare;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= Idle;
      calibrating       <= 1'b0;
      calibration_index <= '0;
      normalised        <= '0;
      band              <= LastBand;
      search_code       <= '0;
      search_bit        <= '0;
      timer             <= '0;
      count_gate        <= 1'b0;
      div_restart       <= 1'b0;
      settle_count      <= '0;
      dwell             <= '0;
      wait_timer        <= '0;
      hold_timer        <= '0;
      timed_out         <= 1'b0;
      beyond_count      <= '0;
      pushed_before     <= 1'b0;
      slips             <= '0;
      gear_switch       <= 1'b0;
      window            <= Binary;
      search_fine       <= 6'd32;
      walks_pending     <= '0;
      shift_busy        <= 1'b0;
      last_band         <= LastBand;
      last_fine         <= 6'd32;
      step_offset       <= '0;
      walk_holdoff      <= '0;
      learn_timer       <= '0;
      cal_fail          <= 1'b0;
      lock_lost         <= 1'b0;
    end else begin
      div_restart <= 1'b0;
      gear_switch <= 1'b0;
      if (status_read)
        lock_lost <= 1'b0;
      if (mode_write)
        cal_fail <= 1'b0;

      // Last good codes
      if (lock && (state == Track || closing)) begin
        last_band <= band;
        last_fine <= integer_part + 6'(integ[15] && integer_part != 6'd63);
      end

      // Walk and learning
      if (walk_now) begin
        band         <= walk_up ? band + 8'd1 : band - 8'd1;
        walk_holdoff <= 3'd7;
        learn_timer  <= 7'd96;
      end else begin
        if (walk_holdoff != 0)
          walk_holdoff <= walk_holdoff - 3'd1;
        if (learn_timer != 0) begin
          if (state != Acquire && state != Track)
            learn_timer <= '0;
          else
            learn_timer <= learn_timer - 7'd1;
          if (learn_timer == 7'd1 && (state == Acquire || state == Track))
            step_offset[learn_index] <= StepDefault ^ ((learned < (23'sd16 <<< 16)) ? 16'd16384
                                                     : (learned > (23'sd47 <<< 16)) ? 16'd48128
                                                     : 16'(learned >>> 6));
        end
      end

      // Slips on the rail count until lock or the next search. A ring
      // short of the target spends only part of each slip on the rail.
      pushed_before <= end_band && past_side;
      if (state != Acquire && state != Track || lock)
        slips <= '0;
      else if (slip && slips != 2'd3)
        slips <= slips + 2'd1;

      if (pushing && (state == Track || closing))
        beyond_count <= beyond ? beyond_count : beyond_count + 4'd1;
      else
        beyond_count <= '0;

      // Cycles without lock since the loop closed. Lock ends a run of
      // time-outs.
      if (lock) begin
        wait_timer <= '0;
        hold_timer <= '0;
        timed_out  <= 1'b0;
      end else if (waiting && rail_hold)
        hold_timer <= hold_timer + 10'd1;
      else if (waiting)
        wait_timer <= wait_timer + 9'd1;

      // Walks in lock wait here for the seed upkeep
      walks_pending <= walks_pending + walk_count - pass_count;

      if (!shift_busy)
        shift_busy <= walks_pending != 0;
      else if (pass_end)
        shift_busy <= 1'b0;

      // Bypass band
      if (mode == ModeBypass) begin
        if (coarse_write)
          band <= coarse_value;
        else
          band <= coarse_register;
      end

      // SEQUENCE
      if (mode_write || mode != ModeLock && state != Idle) begin
        state       <= Idle;
        count_gate  <= 1'b0;
        learn_timer <= '0;
        calibrating <= 1'b0;
        wait_timer  <= '0;
        hold_timer  <= '0;
        timed_out   <= 1'b0;
        if (mode_write && mode == ModeLock) begin
          if (start) begin
            state             <= Ring;
            calibrating       <= 1'b1;
            calibration_index <= '0;
            normalised        <= '0;
            walks_pending     <= '0;
            shift_busy        <= 1'b0;
          end else if (close)
            state <= Close;
        end
      // A RATIO write is taken in every state. Out of calibration it starts
      // a search for the new ratio at once. In calibration the sequencer
      // goes on with the ratio it is measuring, and searches for the one in
      // RATIO when the last gain set is stored. In Idle, in bypass or hold,
      // it sets the modulus and the search waits for the CTRL write.
      end else if (ratio_change && state != Idle && (!calibrating || state == Fail)) begin
        calibrating <= 1'b0;
        timed_out   <= 1'b0;
        begin_search(normalised[target_index]);
      end else if (time_out) begin
        // The first time-out runs the full search again, the second in a
        // row raises cal_fail with the last good codes held.
        if (timed_out) begin
          cal_fail <= 1'b1;
          state    <= Fail;
        end else begin
          timed_out <= 1'b1;
          begin_search(1'b0);
        end
      end else begin
        case (state)
          Idle: ;

          Close:
            if (lose)
              lock_lost <= 1'b1;

          Ring:
            if (ring_running)
              begin_search(1'b0);

          // BINARY SEARCH
          // Each step sets a trial band, opens count_gate for 32 cycles one
          // cycle later and reads the count two cycles after it closes, as
          // freq_counter has no clear and needs that long to settle.
          Search: begin
            timer <= timer + 6'd1;
            if (timer == 6'd0)
              count_gate <= 1'b1;
            else if (timer == 6'd32)
              count_gate <= 1'b0;
            else if (timer == 6'd34)
              case (window)
                Binary:    end_step();
                Seed:      end_seed();
                SlopeLow: begin
                  timer  <= '0;
                  band   <= slope_low + 8'd8;
                  window <= SlopeHigh;
                end
                SlopeHigh: begin
                  timer <= '0;
                  band  <= search_code;
                  state <= Restart;
                end
              endcase
          end

          // DIVIDER RESTART
          // The TDC sample of the edge after the restart reaches the logic
          // two cycles later, so the loop waits for it.
          Restart: begin
            timer <= timer + 6'd1;
            if (timer == 6'd0)
              div_restart <= 1'b1;
            else if (timer == 6'd3) begin
              state        <= Acquire;
              settle_count <= '0;
            end
          end

          // ACQUISITION
          // A second slip on the rail is a ring that cannot reach the
          // target from the end band.
          Acquire:
            if (slip && slips != 0) begin
              cal_fail <= 1'b1;
              state    <= Fail;
            end else if (error >= -6'sd4 && error <= 6'sd4) begin
              if (settle_count == 4'd7) begin
                state       <= Track;
                gear_switch <= 1'b1;
              end
              settle_count <= settle_count + 4'd1;
            end else
              settle_count <= '0;

          // TRACKING
          // In calibration the integrator is left 128 cycles in lock to
          // settle, since a residual drift would carry the pattern into the
          // TDC rails.
          Track:
            if (slip && slips != 0) begin
              cal_fail <= 1'b1;
              state    <= Fail;
            end else if (lose) begin
              lock_lost <= 1'b1;
              begin_search(!calibrating && normalised[target_index]);
            end else if (calibrating && lock && !walk_now) begin
              dwell <= dwell + 7'd1;
              if (dwell == 7'd127)
                state <= Prepare;
            end else
              dwell <= '0;

          // NORMALISATION
          // A walk first brings the fine code within 8 to 54, so the steps of
          // the pattern never reach a rail. In an end band the normaliser
          // shortens the step on the side of the rail.
          Prepare:
            if (walk_now) begin
              state <= Track;
              dwell <= '0;
            end else
              state <= Normalise;

          Normalise:
            if (norm_done) begin
              if (norm_fail) begin
                cal_fail <= 1'b1;
                state    <= Fail;
              end else begin
                normalised[calibration_index] <= 1'b1;
                if (calibration_index != 3'd5) begin
                  calibration_index <= calibration_index + 3'd1;
                  begin_search(1'b0);
                end else begin
                  calibrating <= 1'b0;
                  if (target_index == 3'd5)
                    state <= Track;
                  else
                    begin_search(1'b1);
                end
              end
            end

          // FAILURE
          Fail:
            band <= last_band;

          default: state <= Idle;
        endcase
      end
    end
  end

  // DATA WITHOUT RESET
  // Each is written before it is read: a gain set before its normalised
  // bit, the count start at the first cycle of every search step, and the
  // walk's record with the walk that starts its learning.
  assign store_gains = mode == ModeLock && !mode_write && state == Normalise && norm_done && !norm_fail;

  always_ff @(posedge clk) begin
    if (store_gains) begin
      stored_kp[calibration_index] <= norm_kp;
      stored_ki[calibration_index] <= norm_ki;
    end
    for (int k = 0; k < 6; k++) begin
      if (store_gains && calibration_index == 3'(k)) begin
        seed_band[k] <= {band, 8'b0};
        seed_fine[k] <= last_fine;
      end
      if (shift_apply && shift_index == 3'(k) && shift_use != 3'(k) && normalised[k])
        seed_band[k] <= shift_band;
      if (tracking_lock && target_index == 3'(k)) begin
        seed_band[k] <= {band, 8'b0};
        seed_fine[k] <= lock_fine;
      end
      if (state == Search && window == SlopeHigh && timer == 6'd34 && calibration_index == 3'(k))
        seed_slope[k] <= slope_count > count ? slope_count - count : 10'd1;
    end
    if (state == Search && window == SlopeLow && timer == 6'd34)
      slope_count <= count;

    // Seed upkeep, one ratio every 19 cycles: load, 17 quotient bits, apply
    if (!shift_busy) begin
      shift_down    <= walks_pending < 0;
      shift_use     <= target_index;
      shift_divisor <= {1'b0, band} + SeedOffset;
      shift_index   <= '0;
      shift_bit     <= '0;
    end else if (shift_bit == 5'd0) begin
      shift_bit       <= 5'd1;
      shift_remainder <= '0;
      shift_quotient  <= '0;
      shift_dividend  <= {{1'b0, shift_now[15:8]} + SeedOffset, 8'b0};
    end else if (shift_bit != 5'd18) begin
      shift_bit      <= shift_bit + 5'd1;
      shift_dividend <= shift_dividend << 1;
      if (shift_trial >= {1'b0, shift_divisor}) begin
        shift_remainder <= shift_trial - {1'b0, shift_divisor};
        shift_quotient  <= {shift_quotient[10:0], 1'b1};
      end else begin
        shift_remainder <= shift_trial;
        shift_quotient  <= {shift_quotient[10:0], 1'b0};
      end
    end else begin
      shift_bit   <= '0;
      shift_index <= shift_index + 3'd1;
    end

    if (state == Search && timer == 6'd0)
      count_start <= freq_count;
    if (walk_now) begin
      learn_index  <= carry;
      learn_up     <= walk_up;
      learn_before <= integ;
    end
  end

  // A hop starts from the stored band at its stored fine code, where the
  // start-up measured a gain set for the ratio. The start-up and the
  // search after a time-out run the full binary search.
  task automatic begin_search(input logic seeded);
    state       <= Search;
    search_code <= '0;
    search_bit  <= 4'd7;
    timer       <= '0;
    count_gate  <= 1'b0;
    learn_timer <= '0;
    dwell       <= '0;
    wait_timer  <= '0;
    hold_timer  <= '0;
    if (seeded) begin
      band        <= seed_code;
      search_fine <= seed_fine_now;
      window      <= Seed;
    end else begin
      band        <= 8'd128;
      search_fine <= 6'd32;
      window      <= Binary;
    end
  endtask

  task automatic end_seed();
    timer <= '0;
    if (seed_near)
      state <= Restart;
    else if (!seed_far) begin
      band  <= seed_moved[8] ? (seed_error > 0 ? LastBand : 8'd0) : seed_moved[7:0];
      state <= Restart;
    end else begin
      band        <= 8'd128;
      search_fine <= 6'd32;
      window      <= Binary;
    end
  endtask

  // In calibration two windows 8 bands apart around the band found measure
  // the counts per band for the seed, before the restart.
  task automatic finish_search(input logic [7:0] code);
    if (calibrating) begin
      search_code <= code;
      band        <= code < 8'd4 ? 8'd0 : code > 8'd251 ? 8'd247 : code - 8'd4;
      window      <= SlopeLow;
    end else begin
      band  <= code;
      state <= Restart;
    end
  endtask

  // The band kept is the slowest whose count still reaches 16 N. Band 0 is
  // never a trial, so it gets its own step when every trial was too slow.
  task automatic end_step();
    logic [7:0] code;
    timer <= '0;
    code = keep ? trial : search_code;
    if (search_bit == BandZeroStep) begin
      if (!keep && target - count > tolerance) begin
        cal_fail <= 1'b1;
        state    <= Fail;
      end else
        finish_search(8'd0);
    end else begin
      search_code <= code;
      if (search_bit != 0) begin
        search_bit <= search_bit - 4'd1;
        band       <= code | (8'd1 << (search_bit - 4'd1));
      end else if (code == 8'd0) begin
        search_bit <= BandZeroStep;
        band       <= '0;
      end else if (code == LastBand && count - target > tolerance) begin
        cal_fail <= 1'b1;
        state    <= Fail;
      end else
        finish_search(code);
    end
  endtask

endmodule
