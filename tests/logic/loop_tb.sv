// Self-checking testbench of the loop filter, sigma-delta, lock detector and registers.
`timescale 1ps / 1ps

module loop_tb;

  `include "modes.svh"
  `include "loop_gains.svh"

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  logic [15:0] tdc_code = 16'h00ff;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [9:0]  freq_count = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  coarse;
  logic [6:0]  fine_therm;
  logic [2:0]  fine_bin;
  logic [3:0]  m;
  logic        count_gate, div_restart, locked, lock_lost, cal_fail, reg_error;
  logic [2:0]  tdc_dither;
  logic        enable_n, clk_enable;
  int          passed = 0, failed = 0;

  dhara_logic dut (.*);

  always #2000 ref_clk = ~ref_clk;

  // HELPERS
  function automatic int fine();
    return 8 * $countones(fine_therm) + fine_bin;
  endfunction

  function automatic longint integ();
    return longint'(dut.filter.integ);
  endfunction

  task automatic expect_true(input string name, input bit ok);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // The code changes on the falling edge, as after the retiming flop.
  task automatic set_error(input int e);
    @(negedge ref_clk);
    tdc_code = 16'((32'd1 << (e + 8)) - 1);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  task automatic read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_re   = 1'b1;
    reg_addr = addr;
    @(posedge ref_clk);
    #1 reg_re = 1'b0;
    data = reg_rdata;
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #1 reg_we = 1'b0;
  endtask

  initial begin
    longint      start, expected;
    int          sum, code, aligned, corrected;
    logic [7:0]  seen;
    logic [15:0] data;

    #5000 rst_n = 1'b1;
    cycles(4);

    // RESET STATE
    expect_true("gain defaults", dut.kp == 16'd2569 && dut.ki == 16'd1550);
    expect_true("reset outputs", coarse == 255 && fine() == 32 && m == 10 && !locked && !reg_error && !count_gate);
    expect_true("ring on, gate open in bypass", !enable_n && clk_enable);

    // BYPASS CODES AND DECODE
    write(2, 16'd200);
    write(3, 16'd45);
    cycles(2);
    expect_true("bypass codes", coarse == 200 && fine() == 45);
    expect_true("fine decode", fine_therm == 7'b0011111 && fine_bin == 3'd5);

    // BUMPLESS SWITCH TO LOCK
    write(3, 16'd32);
    cycles(2);
    set_error(0);
    write(0, 16'(ModeLock));
    expect_true("gate closed in lock until locked", !clk_enable && !locked);
    cycles(4);
    expect_true("no jump into lock", fine() == 32 && integ() == (longint'(32) << 16));

    // INTEGRATOR SLOPE
    set_error(1);
    @(posedge ref_clk) #1;
    start = integ();
    cycles(20);
    expect_true("integrator slope", integ() - start == 20 * longint'(dut.ki));
    expect_true("error raises fine code", fine() > 32);

    // PROPORTIONAL STEP
    set_error(0);
    cycles(2);
    start = integ();
    set_error(4);
    @(posedge ref_clk) #1;
    expected = (start + 4 * dut.ki + ((4 * dut.kp) << 4)) >> 16;
    expect_true("proportional step", fine() == expected || fine() == expected + 1);
    set_error(0);
    cycles(1);

    // SIGMA-DELTA MEAN
    // y rests on the integrator with e = 0, so the mean code over 2^16 cycles
    // equals y to one part in 2^16.
    cycles(2);
    start = integ();
    sum = 0;
    repeat (65536) begin
      @(posedge ref_clk) #1;
      sum += fine();
    end
    expect_true("sigma-delta mean", sum == int'(start));
    code = fine();
    expect_true("fractional integrator", start[15:0] != 0);

    // LOCK DETECTOR
    write(0, 16'(ModeHold));
    write(0, 16'(ModeLock));
    set_error(-1);
    cycles(20);
    set_error(2);
    cycles(1);
    set_error(1);
    cycles(31);
    expect_true("not locked after 31 cycles", !locked && !clk_enable);
    cycles(1);
    expect_true("locked after 32 cycles", locked);
    expect_true("gate opens with locked", clk_enable);
    write(0, 16'(ModeHold));
    expect_true("gate stays open into hold", clk_enable);
    cycles(1);
    expect_true("mode change clears lock", !locked && clk_enable);

    // HOLD
    set_error(8);
    code  = fine();
    start = integ();
    cycles(10);
    expect_true("hold freezes codes", fine() == code && integ() == start);

    // CLAMP WITHOUT WINDUP
    write(0, 16'(ModeLock));
    cycles(300);
    expect_true("upper clamp", fine() == 63 && integ() == (longint'(63) << 16));
    // A CTRL write restarts the 512-cycle time-out of a loop without lock,
    // and the lower clamp is reached at four times KI within it.
    write(0, 16'(ModeLock));
    set_error(-1);
    cycles(2);
    expect_true("leaves the rail at once", integ() == (longint'(63) << 16) - 2 * longint'(dut.ki));
    write(5, 16'd6200);
    write(0, 16'(ModeLock));
    set_error(-8);
    cycles(300);
    expect_true("lower clamp", fine() == 0 && integ() == 0);
    write(5, 16'd1550);

    // TIME-OUT
    // A loop closed from the present codes that does not lock within 512
    // cycles in Close starts a search (the CTRL write's own edge and the
    // edge that enters Close come first).
    write(0, 16'(ModeLock));
    set_error(8);
    cycles(509);
    expect_true("no search before 512 cycles without lock", dut.control.state == 4'd1);
    cycles(5);
    expect_true("search within 514 cycles without lock", dut.control.state == 4'd3);
    set_error(0);

    // REGISTER ERRORS
    write(1, 16'd11);
    expect_true("odd ratio rejected", reg_error && m == 10);
    write(0, 16'(ModeLock));
    expect_true("CTRL write clears error", !reg_error);
    write(1, 16'd22);
    expect_true("ratio 22 rejected", reg_error && m == 10);
    write(0, 16'(ModeLock));
    write(1, 16'd8);
    expect_true("ratio 8 rejected", reg_error && m == 10);
    write(0, 16'(ModeLock));
    write(1, 16'd12);
    expect_true("ratio 12 accepted", !reg_error && m == 6);
    write(2, 16'd256);
    expect_true("coarse 256 rejected", reg_error && dut.coarse_register == 200);
    write(0, 16'(ModeLock));
    write(3, 16'd64);
    expect_true("fine 64 rejected", reg_error && dut.fine_preset == 32);
    write(0, 16'(ModeLock));
    write(9, 16'd1);
    expect_true("unknown address rejected", reg_error);
    write(0, 16'd3);
    expect_true("mode 3 rejected", reg_error && dut.mode == ModeLock);
    write(0, 16'(ModeBypass));
    cycles(2);
    expect_true("bypass restores preset", !reg_error && fine() == 32);

    read(7, data);
    expect_true("CODES reads the code lines", data[7:0] == coarse && data[13:8] == 6'(fine()) && data[15:14] == 2'b0);

    // DITHER
    // Each sample's error loses the code that delayed it, less 7/16 of a
    // cell, and every code occurs.
    write(0, 16'd9);
    set_error(0);
    cycles(2);
    corrected = 0;
    aligned   = 0;
    seen      = '0;
    repeat (64) begin
      code = tdc_dither;
      @(posedge ref_clk) #1;
      seen[code] = 1'b1;
      aligned   += (dut.dither_sampled == 3'(code));
      corrected += (dut.fine_error == 9'sd7 - 9'sd2 * $signed({6'b0, dut.dither_sampled})
                    && dut.error == (dut.dither_sampled < 3'd2 ? 6'sd1 : dut.dither_sampled > 3'd5 ? -6'sd1 : 6'sd0));
    end
    expect_true("every dither code occurs", seen == 8'hff);
    expect_true("dither taken out of the sample it delayed", aligned == 64);
    expect_true("dither less its mean taken out of e", corrected == 64);

    // READ BACK
    read(0, data);
    expect_true("CTRL reads back", data == 16'd9);
    read(6, data);
    expect_true("STATUS shows the closed loop", data[7:4] == 4'd1 && !data[2]);
    write(0, 16'd16);
    expect_true("CTRL above bit 3 rejected", reg_error && dut.dither_bit);
    write(0, 16'd1);
    cycles(3);
    expect_true("no dither and no correction with the bit clear", tdc_dither == 3'd0 && dut.fine_error == 9'sd0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
