// Loop logic of the dhara-tile PLL on the reference clock.
module dhara_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] tdc_code,
  input  logic [9:0]  freq_count,
  input  logic        reg_we,
  input  logic        reg_re,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [7:0]  coarse,
  output logic [6:0]  fine_therm,
  output logic [2:0]  fine_bin,
  output logic [3:0]  m,
  output logic        count_gate,
  output logic        div_restart,
  output logic [2:0]  tdc_dither,
  output logic        locked,
  output logic        lock_lost,
  output logic        cal_fail,
  output logic        reg_error,
  output logic        enable_n,
  output logic        clk_enable
);

  `include "modes.svh"
  `include "loop_gains.svh"

  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrRatio  = 4'd1;
  localparam logic [3:0] AddrCoarse = 4'd2;
  localparam logic [3:0] AddrFine   = 4'd3;
  localparam logic [3:0] AddrKp     = 4'd4;
  localparam logic [3:0] AddrKi     = 4'd5;
  localparam logic [3:0] AddrStatus = 4'd6;
  localparam logic [3:0] AddrCodes  = 4'd7;

  logic [1:0]        reset_sync;
  logic              rst_sync_n;
  logic [1:0]        mode;
  logic              start_bit, dither_bit;
  logic [4:0]        ratio;
  logic [7:0]        coarse_register;
  logic [5:0]        fine_preset;
  logic [15:0]       kp, ki;
  logic              mode_write, start_write, close_write, ratio_change, status_read;
  logic              ring_running;
  logic [4:0]        ones;
  logic              dither_on, dither_applied, dither_active;
  logic [14:0]       lfsr;
  logic [2:0]        dither_sampled;
  logic signed [9:0] fine_sum;
  logic signed [8:0] fine_error;
  logic signed [5:0] error;
  logic              saturated;
  logic              ctrl_valid, ratio_valid, coarse_valid, coarse_write;

  logic [1:0]        filter_command;
  logic [5:0]        filter_preset, fine;
  logic              bump, walk, walk_up;
  logic [15:0]       bump_kp;
  logic              norm_recentre;
  logic [15:0]       walk_step, loop_kp, loop_ki;
  logic [21:0]       integ;
  logic signed [4:0] offset;
  logic              lock_enable, lock, locking, lost;
  logic [1:0]        mode_next;
  logic [4:0]        ratio_next;
  logic              norm_start, norm_abort, norm_done, norm_fail;
  logic [15:0]       norm_kp, norm_ki;
  logic [2:0]        ratio_index;
  logic              final_stage, calibrated;
  logic [3:0]        state_code;

  // RESET SYNCHRONISER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // REGISTERS
  // A bad value or address leaves every field as it was. reg_error stays
  // set until the next valid CTRL write, so software clears it there.
  assign ctrl_valid   = reg_wdata[15:4] == '0 && reg_wdata[1:0] != 2'd3;
  assign ratio_valid  = !reg_wdata[0] && reg_wdata >= 16'd10 && reg_wdata <= 16'd20;
  assign coarse_valid = reg_wdata[15:8] == '0;
  assign coarse_write = reg_we && reg_addr == AddrCoarse && coarse_valid;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      mode            <= ModeBypass;
      start_bit       <= 1'b0;
      dither_bit      <= 1'b0;
      ratio           <= 5'd20;
      coarse_register <= 8'd255;  // slowest band
      fine_preset     <= 6'd32;
      kp              <= KpDefault;
      ki              <= KiDefault;
      reg_error       <= 1'b0;
      mode_write      <= 1'b0;
      start_write     <= 1'b0;
      close_write     <= 1'b0;
      ratio_change    <= 1'b0;
    end else begin
      mode_write   <= 1'b0;
      start_write  <= 1'b0;
      close_write  <= 1'b0;
      ratio_change <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          AddrCtrl:
            if (ctrl_valid) begin
              mode        <= reg_wdata[1:0];
              start_bit   <= reg_wdata[2];
              dither_bit  <= reg_wdata[3];
              reg_error   <= 1'b0;
              mode_write  <= 1'b1;
              start_write <= reg_wdata[1:0] == ModeLock && reg_wdata[2];
              close_write <= reg_wdata[1:0] == ModeLock && !reg_wdata[2];
            end else
              reg_error <= 1'b1;
          AddrRatio:
            if (ratio_valid) begin
              ratio        <= reg_wdata[4:0];
              ratio_change <= reg_wdata[4:0] != ratio;
            end else
              reg_error <= 1'b1;
          AddrCoarse:
            if (coarse_valid)
              coarse_register <= reg_wdata[7:0];
            else
              reg_error <= 1'b1;
          AddrFine:
            if (reg_wdata[15:6] == '0)
              fine_preset <= reg_wdata[5:0];
            else
              reg_error <= 1'b1;
          AddrKp: kp <= reg_wdata;
          AddrKi: ki <= reg_wdata;
          default: reg_error <= 1'b1;
        endcase
      end
    end
  end

  // READ BACK
  // Reading STATUS clears lock_lost.
  assign status_read = reg_re && reg_addr == AddrStatus;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      reg_rdata <= '0;
    else if (reg_re) begin
      case (reg_addr)
        AddrCtrl:   reg_rdata <= {12'b0, dither_bit, start_bit, mode};
        AddrRatio:  reg_rdata <= {11'b0, ratio};
        AddrCoarse: reg_rdata <= {8'b0, coarse_register};
        AddrFine:   reg_rdata <= {10'b0, fine_preset};
        AddrKp:     reg_rdata <= kp;
        AddrKi:     reg_rdata <= ki;
        AddrStatus: reg_rdata <= {8'b0, state_code, calibrated, cal_fail, lock_lost, locked};
        AddrCodes:  reg_rdata <= {2'b0, fine, coarse};
        default:    reg_rdata <= '0;
      endcase
    end
  end

  // RING AND CLOCK GATE
  // The ring starts on the first reference edge after the release, and the
  // gate may open one reference cycle later, so the first cycles of the ring
  // never reach clk_out.
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      enable_n     <= 1'b1;
      ring_running <= 1'b0;
    end else begin
      enable_n     <= 1'b0;
      ring_running <= !enable_n;
    end
  end

  // locked and clk_enable leave the logic from flops. They take the mode and
  // the lock of the next cycle, so the gate moves on the edge that changes
  // either, as it did when it was decoded after the flops.
  always_comb begin
    mode_next  = mode;
    ratio_next = ratio;
    if (reg_we && reg_addr == AddrCtrl && ctrl_valid)
      mode_next = reg_wdata[1:0];
    if (reg_we && reg_addr == AddrRatio && ratio_valid)
      ratio_next = reg_wdata[4:0];
  end

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      locked     <= 1'b0;
      clk_enable <= 1'b0;
    end else begin
      locked     <= locking && final_stage;
      clk_enable <= !enable_n && (mode_next != ModeLock || locking && final_stage);
    end
  end

  // PHASE ERROR
  // With dither on, the TDC delays its sample clock by tdc_dither eighths of
  // a cell, a new pseudo-random code every cycle. The LFSR (x^15 + x^14 + 1)
  // moves three steps a cycle, so each code takes three fresh bits and all
  // eight codes occur. The TDC takes the code on the falling edge, so it
  // acts on the next sample, whose code the logic reads one cycle later.
  assign dither_on = dither_bit && mode == ModeLock;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      lfsr           <= 15'h5a5b;
      tdc_dither     <= '0;
      dither_applied <= 1'b0;
      dither_sampled <= '0;
      dither_active  <= 1'b0;
    end else begin
      lfsr           <= {lfsr[11:0], lfsr[14:12] ^ lfsr[13:11]};
      tdc_dither     <= dither_on ? lfsr[2:0] : 3'd0;
      dither_applied <= dither_on;
      dither_sampled <= tdc_dither;
      dither_active  <= dither_applied;
    end
  end

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(tdc_code[i]);
  end

  // The dither less its mean, d/8 - 7/16 of a cell, comes out of the error
  // of the sample it delayed, so the lock stays centred in the code range.
  // The filter takes the error in sixteenths of a cell. The sequencer,
  // normaliser and lock detector take it rounded to half cells, which never
  // ties, since the corrected error is odd while the dither runs.
  assign fine_sum   = $signed({1'b0, ones, 4'b0}) - 10'sd128
                    - (dither_active ? $signed({5'b0, dither_sampled, 1'b0}) - 10'sd7 : 10'sd0);
  assign fine_error = fine_sum[8:0];
  assign error      = 6'((fine_sum + 10'sd4) >>> 3);
  assign saturated  = ones == 5'd0 || ones == 5'd16;

  // LOOP
  sequencer control (
    .clk            (ref_clk),
    .rst_n          (rst_sync_n),
    .mode           (mode),
    .start          (start_write),
    .close          (close_write),
    .start_bit      (start_bit),
    .mode_write     (mode_write),
    .ratio_change   (ratio_change),
    .ratio          (ratio),
    .ratio_next     (ratio_next),
    .coarse_write   (coarse_write),
    .coarse_value   (reg_wdata[7:0]),
    .coarse_register(coarse_register),
    .fine_register  (fine_preset),
    .ring_running   (ring_running),
    .freq_count     (freq_count),
    .error          (error),
    .saturated      (saturated),
    .lock           (lock),
    .lost           (lost),
    .integ          (integ),
    .kp_register    (kp),
    .ki_register    (ki),
    .norm_done      (norm_done),
    .norm_recentre  (norm_recentre),
    .norm_fail      (norm_fail),
    .norm_kp        (norm_kp),
    .norm_ki        (norm_ki),
    .status_read    (status_read),
    .band           (coarse),
    .m              (m),
    .filter_command (filter_command),
    .filter_preset  (filter_preset),
    .bump           (bump),
    .bump_kp        (bump_kp),
    .walk           (walk),
    .walk_up        (walk_up),
    .walk_step      (walk_step),
    .kp             (loop_kp),
    .ki             (loop_ki),
    .count_gate     (count_gate),
    .div_restart    (div_restart),
    .lock_enable    (lock_enable),
    .norm_start     (norm_start),
    .norm_abort     (norm_abort),
    .ratio_index    (ratio_index),
    .final_stage    (final_stage),
    .cal_fail       (cal_fail),
    .lock_lost      (lock_lost),
    .calibrated     (calibrated),
    .state_code     (state_code)
  );

  loop_filter filter (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .command    (filter_command),
    .error      (fine_error),
    .kp         (loop_kp),
    .ki         (loop_ki),
    .bump       (bump),
    .bump_kp    (bump_kp),
    .preset     (filter_preset),
    .walk       (walk),
    .walk_up    (walk_up),
    .walk_step  (walk_step),
    .offset     (offset),
    .integ      (integ),
    .fine       (fine),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin)
  );

  normaliser gains (
    .clk         (ref_clk),
    .start       (norm_start),
    .abort       (norm_abort),
    .ratio_index (ratio_index),
    .error       (error),
    .saturated   (saturated),
    .code        (integ[21:16]),
    .offset      (offset),
    .recentre    (norm_recentre),
    .done        (norm_done),
    .fail        (norm_fail),
    .kp          (norm_kp),
    .ki          (norm_ki)
  );

  lock_detect detector (
    .clk       (ref_clk),
    .rst_n     (rst_sync_n),
    .enable    (lock_enable && mode == ModeLock),
    .clear     (mode_write || ratio_change),
    .error     (error),
    .saturated (saturated),
    .walked    (walk),
    .locked    (lock),
    .locking   (locking),
    .lost      (lost)
  );

endmodule
