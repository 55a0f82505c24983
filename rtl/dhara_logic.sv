// Loop logic of the dhara-tile PLL on the reference clock.
module dhara_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] tdc_code,
  input  logic [9:0]  freq_count,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [8:0]  coarse,
  output logic [6:0]  fine_therm,
  output logic [2:0]  fine_bin,
  output logic [3:0]  m,
  output logic        count_gate,
  output logic        locked,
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

  logic [1:0]        reset_sync;
  logic              rst_sync_n;
  logic [1:0]        mode;
  logic [4:0]        ratio;
  logic [5:0]        fine_preset;
  logic [15:0]       kp, ki;
  logic              lock_clear;
  logic              ring_running;
  logic [4:0]        ones;
  logic signed [4:0] error;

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
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      mode        <= ModeBypass;
      ratio       <= 5'd20;
      coarse      <= 9'd511;  // slowest band
      fine_preset <= 6'd32;
      kp          <= KpDefault;
      ki          <= KiDefault;
      reg_error   <= 1'b0;
      lock_clear  <= 1'b0;
    end else begin
      lock_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          AddrCtrl:
            if (reg_wdata <= 16'(ModeHold)) begin
              mode       <= reg_wdata[1:0];
              lock_clear <= (reg_wdata[1:0] != mode);
              reg_error  <= 1'b0;
            end else
              reg_error <= 1'b1;
          AddrRatio:
            if (!reg_wdata[0] && reg_wdata >= 16'd10 && reg_wdata <= 16'd20) begin
              ratio      <= reg_wdata[4:0];
              lock_clear <= (reg_wdata[4:0] != ratio);
            end else
              reg_error <= 1'b1;
          AddrCoarse:
            if (reg_wdata[15:9] == '0)
              coarse <= reg_wdata[8:0];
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

  assign m          = ratio[4:1];
  assign count_gate = 1'b0;

  // RING AND CLOCK GATE
  // The ring starts on the first reference edge after the release, and the
  // gate may open one reference cycle later, so the first cycles of the ring
  // never reach clk_out. The start-up sequencer is to take enable_n over.
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      enable_n     <= 1'b1;
      ring_running <= 1'b0;
    end else begin
      enable_n     <= 1'b0;
      ring_running <= !enable_n;
    end
  end

  // clk_enable decodes flops only, and no step between the mode codes in use
  // can glitch it. clk_gate passes whole clock pulses whenever it changes.
  assign clk_enable = ring_running && (mode != ModeLock || locked);

  // PHASE ERROR
  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(tdc_code[i]);
  end

  assign error = $signed(ones) - 5'sd8;

  // LOOP
  loop_filter filter (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .mode       (mode),
    .error      (error),
    .kp         (kp),
    .ki         (ki),
    .preset     (fine_preset),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin)
  );

  lock_detect lock (
    .clk    (ref_clk),
    .rst_n  (rst_sync_n),
    .enable (mode == ModeLock),
    .clear  (lock_clear),
    .error  (error),
    .locked (locked)
  );

endmodule
