// Reset test with every input unknown before and after reset.
`timescale 1ps / 1ps

module reset_tb;

  logic        ref_clk, rst_n, reg_we;
  logic [15:0] tdc_code, reg_wdata;
  logic [9:0]  freq_count;
  logic [3:0]  reg_addr;
  logic [8:0]  coarse;
  logic [6:0]  fine_therm;
  logic [2:0]  fine_bin;
  logic [3:0]  m;
  logic        count_gate, locked, reg_error;
  int          unknown;

  dhara_logic dut (.*);

  wire [25:0] outputs = {coarse, fine_therm, fine_bin, m, count_gate, locked, reg_error};

  task automatic check();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown++;
  endtask

  initial begin
    ref_clk    = 1'bx;
    rst_n      = 1'bx;
    reg_we     = 1'bx;
    tdc_code   = 'x;
    reg_wdata  = 'x;
    freq_count = 'x;
    reg_addr   = 'x;
    unknown    = 0;
    #10000;

    // RESET WITH THE CLOCK STOPPED
    rst_n = 1'b0;
    #1000;
    check();

    // RESET WITH THE CLOCK RUNNING
    ref_clk = 1'b0;
    repeat (4) begin
      #2000 ref_clk = 1'b1;
      #2000 ref_clk = 1'b0;
    end
    check();

    // RELEASE, DATA INPUTS STILL UNKNOWN
    rst_n = 1'b1;
    repeat (8) begin
      #2000 ref_clk = 1'b1;
      #1000 check();
      #1000 ref_clk = 1'b0;
    end

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
