// Reset test with every input unknown before and after reset.
`timescale 1ps / 1ps

module reset_tb;

  logic        ref_clk, rst_n, reg_we, reg_re;
  logic [15:0] tdc_code, reg_wdata, reg_rdata;
  logic [9:0]  freq_count;
  logic [3:0]  reg_addr;
  logic [7:0]  coarse;
  logic [6:0]  fine_therm;
  logic [2:0]  fine_bin;
  logic [3:0]  m;
  logic        count_gate, div_restart, locked, lock_lost, cal_fail, reg_error;
  logic [2:0]  tdc_dither;
  logic        enable_n, clk_enable;
  int          unknown;

  dhara_logic dut (.*);

  wire [48:0] outputs = {reg_rdata, coarse, fine_therm, fine_bin, m, count_gate, div_restart,
                         tdc_dither, locked, lock_lost, cal_fail, reg_error, enable_n, clk_enable};

  // FAULTS FOR THE TEST OF THIS TEST
`ifdef FAULT_ENABLE_N
  initial #10500 force enable_n = 1'b0;
`elsif FAULT_COARSE
  initial #10500 force coarse = 8'd0;
`elsif FAULT_CLK_ENABLE
  initial #10500 force clk_enable = 1'b1;
`endif

  // A wrong ring, band or gate state counts with the unknown bits.
  task automatic check(input logic ring_on, input logic gate_open, input string label);
    int start = unknown;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
    if (enable_n !== !ring_on)
      unknown++;
    if (clk_enable !== gate_open)
      unknown++;
    if (coarse !== 8'd255)
      unknown++;
    if (unknown != start)
      $display("FAIL %s: enable_n %b clk_enable %b coarse %0d outputs %b", label, enable_n,
               clk_enable, coarse, outputs);
  endtask

  initial begin
    ref_clk    = 1'bx;
    rst_n      = 1'bx;
    reg_we     = 1'bx;
    reg_re     = 1'bx;
    tdc_code   = 'x;
    reg_wdata  = 'x;
    freq_count = 'x;
    reg_addr   = 'x;
    unknown    = 0;
    #10000;

    // RESET WITH THE CLOCK STOPPED
    rst_n = 1'b0;
    #1000;
    check(1'b0, 1'b0, "reset, clock stopped");

    // RESET WITH THE CLOCK RUNNING
    ref_clk = 1'b0;
    repeat (4) begin
      #2000 ref_clk = 1'b1;
      #2000 ref_clk = 1'b0;
    end
    check(1'b0, 1'b0, "reset, clock running");

    // RELEASE, DATA INPUTS STILL UNKNOWN
    // The synchroniser releases on the second edge and the ring starts on
    // the third. The mode is bypass, so the gate opens on the fourth.
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      #2000 ref_clk = 1'b1;
      #1000 check(edge_count >= 3, edge_count >= 4, $sformatf("edge %0d after release", edge_count));
      #1000 ref_clk = 1'b0;
    end

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
