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
  logic [7:0]         rail_count;
  logic [1:0]         rail_leak;
  logic [8:0]         wait_timer;
  logic               timed_out;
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

  assign kp = state != Acquire ? kp_base : kp_base >= 16'h8000 ? 16'hffff : kp_base << 1;
  assign ki = state != Acquire ? ki_base : ki_base >= 16'h8000 ? 16'hffff : ki_base << 1;

  // At the switch to the nominal gains the integrator takes (Kp,acq - Kp)·e,
  // the part of the proportional step that the new gain no longer gives.
  assign bump_kp = kp - kp_base;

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

  // TIME-OUT
  assign waiting  = (state == Acquire || state == Track || state == Close) && !lock;
  assign time_out = waiting && wait_timer == WaitLimit;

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
      Ring, Search, Restart:
        filter_command = FilterLoad;
      Acquire: begin
        filter_command = FilterRun;
        bump           = settle_count == 4'd7 && error >= -6'sd4 && error <= 6'sd4;
      end
      Track: begin
        filter_command = FilterRun;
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
      rail_count        <= '0;
      rail_leak         <= '0;
      wait_timer        <= '0;
      timed_out         <= 1'b0;
      beyond_count      <= '0;
      last_band         <= LastBand;
      last_fine         <= 6'd32;
      step_offset       <= '0;
      walk_holdoff      <= '0;
      learn_timer       <= '0;
      cal_fail          <= 1'b0;
      lock_lost         <= 1'b0;
    end else begin
      div_restart <= 1'b0;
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

      // A fine code on its rail in an end band counts up a cycle on the
      // rail and leaks one count every four cycles off it, so the phase
      // slips of a ring that cannot reach the target do not reset it.
      if (state != Acquire && state != Track) begin
        rail_count <= '0;
        rail_leak  <= '0;
      end else if (railed)
        rail_count <= (rail_count == 8'd255) ? rail_count : rail_count + 8'd1;
      else begin
        rail_leak <= rail_leak + 2'd1;
        if (rail_leak == 2'd3 && rail_count != 0)
          rail_count <= rail_count - 8'd1;
      end

      if (pushing && (state == Track || closing))
        beyond_count <= beyond ? beyond_count : beyond_count + 4'd1;
      else
        beyond_count <= '0;

      // Cycles without lock since the loop closed. Lock ends a run of
      // time-outs.
      if (lock) begin
        wait_timer <= '0;
        timed_out  <= 1'b0;
      end else if (waiting)
        wait_timer <= wait_timer + 9'd1;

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
        timed_out   <= 1'b0;
        if (mode_write && mode == ModeLock) begin
          if (start) begin
            state             <= Ring;
            calibrating       <= 1'b1;
            calibration_index <= '0;
            normalised        <= '0;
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
        begin_search();
      end else if (time_out) begin
        // The first time-out searches again, the second in a row raises
        // cal_fail with the last good codes held.
        if (timed_out) begin
          cal_fail <= 1'b1;
          state    <= Fail;
        end else begin
          timed_out <= 1'b1;
          begin_search();
        end
      end else begin
        case (state)
          Idle: ;

          Close:
            if (lose)
              lock_lost <= 1'b1;

          Ring:
            if (ring_running)
              begin_search();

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
              end_step();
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
          Acquire:
            if (rail_count == 8'd255) begin
              cal_fail <= 1'b1;
              state    <= Fail;
            end else if (error >= -6'sd4 && error <= 6'sd4) begin
              if (settle_count == 4'd7)
                state <= Track;
              settle_count <= settle_count + 4'd1;
            end else
              settle_count <= '0;

          // TRACKING
          // In calibration the integrator is left 128 cycles in lock to
          // settle, since a residual drift would carry the pattern into the
          // TDC rails.
          Track:
            if (rail_count == 8'd255) begin
              cal_fail <= 1'b1;
              state    <= Fail;
            end else if (lose) begin
              lock_lost <= 1'b1;
              begin_search();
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
                  begin_search();
                end else begin
                  calibrating <= 1'b0;
                  if (target_index == 3'd5)
                    state <= Track;
                  else
                    begin_search();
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
    if (state == Search && timer == 6'd0)
      count_start <= freq_count;
    if (walk_now) begin
      learn_index  <= carry;
      learn_up     <= walk_up;
      learn_before <= integ;
    end
  end

  task automatic begin_search();
    state       <= Search;
    search_code <= '0;
    search_bit  <= 4'd7;
    band        <= 8'd128;
    timer       <= '0;
    count_gate  <= 1'b0;
    learn_timer <= '0;
    dwell       <= '0;
    wait_timer  <= '0;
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
      end else begin
        band  <= '0;
        state <= Restart;
      end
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
      end else begin
        band  <= code;
        state <= Restart;
      end
    end
  endtask

endmodule
