// Port wrapper of dhara_logic for XSPICE d_cosim under Icarus.
`timescale 1ps / 1ps

// The Icarus shim moves each port as one 32-bit VPI word, so the 49 inputs
// are split over two ports that are each under 33 bits. It also maps the
// first bridge of a port to the leftmost bit, so the ranges ascend and
// bridge k drives bit k. Between its thresholds an adc_bridge gives x, and
// Icarus takes 0 to x as a rising edge, so every input keeps its last
// known level until the bridge settles. That clocks the logic once per edge
// and gives the inputs hysteresis.
module dhara_cosim (
  input  logic [0:27] control,  // ref_clk, rst_n, tdc_code, freq_count
  input  logic [0:21] bus,      // reg_we, reg_addr, reg_wdata, reg_re
  output logic [0:27] status,   // coarse, fine_therm, fine_bin, m, count_gate, locked, reg_error, enable_n, clk_enable, div_restart
  output logic [0:20] readback  // reg_rdata, tdc_dither, lock_lost, cal_fail
);

  logic [0:27] control_level;
  logic [0:21] bus_level;
  logic [15:0] tdc_code, reg_wdata, reg_rdata;
  logic [9:0]  freq_count;
  logic [3:0]  reg_addr, m;
  logic [7:0]  coarse;
  logic [6:0]  fine_therm;
  logic [2:0]  fine_bin, tdc_dither;

  // HYSTERESIS
  for (genvar i = 0; i < 28; i++) begin : g_control
    initial control_level[i] = 1'b0;
    always @(control[i])
      if (control[i] === 1'b0 || control[i] === 1'b1)
        control_level[i] = control[i];
  end

  for (genvar i = 0; i < 22; i++) begin : g_bus
    initial bus_level[i] = 1'b0;
    always @(bus[i])
      if (bus[i] === 1'b0 || bus[i] === 1'b1)
        bus_level[i] = bus[i];
  end

  // BIT ORDER
  for (genvar i = 0; i < 16; i++) begin : g_sixteen
    assign tdc_code[i]  = control_level[2 + i];
    assign reg_wdata[i] = bus_level[5 + i];
    assign readback[i]  = reg_rdata[i];
  end

  for (genvar i = 0; i < 10; i++) begin : g_count
    assign freq_count[i] = control_level[18 + i];
  end

  for (genvar i = 0; i < 4; i++) begin : g_four
    assign reg_addr[i]   = bus_level[1 + i];
    assign status[18 + i] = m[i];
  end

  for (genvar i = 0; i < 8; i++) begin : g_coarse
    assign status[i] = coarse[i];
  end

  for (genvar i = 0; i < 7; i++) begin : g_therm
    assign status[8 + i] = fine_therm[i];
  end

  for (genvar i = 0; i < 3; i++) begin : g_three
    assign status[15 + i]   = fine_bin[i];
    assign readback[16 + i] = tdc_dither[i];
  end

  dhara_logic core (
    .ref_clk    (control_level[0]),
    .rst_n      (control_level[1]),
    .tdc_code   (tdc_code),
    .freq_count (freq_count),
    .reg_we     (bus_level[0]),
    .reg_re     (bus_level[21]),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .coarse     (coarse),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin),
    .m          (m),
    .count_gate (status[22]),
    .div_restart(status[27]),
    .tdc_dither (tdc_dither),
    .locked     (status[23]),
    .lock_lost  (readback[19]),
    .cal_fail   (readback[20]),
    .reg_error  (status[24]),
    .enable_n   (status[25]),
    .clk_enable (status[26])
  );

  // TRACE
  // Every stored gain set and every change of sequencer state, locked and
  // cal_fail is printed on the falling edge after the rising edge that
  // made it, once the registers have settled, with the time of that edge.
  // Each line is flushed at once, so that ngspice's own progress output on
  // stderr cannot split it.
  logic [5:0] printed;
  logic [3:0] state_printed;
  logic       locked_printed, fail_printed;
  time        store_edge;

  initial begin
    printed        = '0;
    state_printed  = '0;
    locked_printed = 1'b0;
    fail_printed   = 1'b0;
  end

  always @(posedge control_level[0])
    store_edge = $time;

  always @(negedge control_level[0])
    if (!$isunknown({core.control.normalised, core.control.state_code, core.locked, core.cal_fail})) begin
      for (int i = 0; i < 6; i++)
        if (core.control.normalised[i] && !printed[i])
          $display("normalised: ratio %0d kp %0d ki %0d time_ps %0d", 10 + 2 * i,
                   core.control.stored_kp[i], core.control.stored_ki[i], store_edge);
      if (core.control.state_code != state_printed)
        $display("sequence: state %0d ratio %0d band %0d time_ps %0d", core.control.state_code,
                 2 * m, coarse, store_edge);
      if (core.locked != locked_printed)
        $display("locked: %0d time_ps %0d", core.locked, store_edge);
      if (core.cal_fail != fail_printed)
        $display("cal_fail: %0d time_ps %0d", core.cal_fail, store_edge);
      $fflush();
      printed        = core.control.normalised;
      state_printed  = core.control.state_code;
      locked_printed = core.locked;
      fail_printed   = core.cal_fail;
    end

endmodule
