// Loop logic started up and locked at N = 20 on the bench plant, with a VCD of a window in lock.
`timescale 1ps / 1ps

module power_tb;

  localparam logic [15:0] CtrlStart = 16'd13;  // lock, start-up, dither
  localparam int          LockLimit = 20000;   // cycles from the CTRL write
  localparam int          Settle    = 200;     // cycles in lock before the window

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic        reg_re = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [15:0] tdc_code;
  logic [9:0]  freq_count;
  logic [7:0]  coarse;
  logic [6:0]  fine_therm;
  logic [2:0]  fine_bin;
  logic [3:0]  m;
  logic        count_gate, div_restart, locked, lock_lost, cal_fail, reg_error;
  logic [2:0]  tdc_dither;
  logic        enable_n, clk_enable;

  int          window = 400;
  string       vcd = "";
  string       trace = "";
  int          trace_file = 0;
  int          cycle = 0;

  dhara_logic dut (.*);
  loop_plant plant (.*);

  always #2000 ref_clk = ~ref_clk;

  wire [48:0] outputs = {reg_rdata, coarse, fine_therm, fine_bin, m, count_gate, div_restart,
                         tdc_dither, locked, lock_lost, cal_fail, reg_error, enable_n, clk_enable};

  // OUTPUT TRACE
  // One line a cycle, read at the falling edge, so that the RTL and the
  // routed netlist can be compared line by line.
  always @(negedge ref_clk) begin
    cycle++;
    if (trace_file != 0)
      $fdisplay(trace_file, "%0d %b", cycle, outputs);
  end

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #10 reg_we = 1'b0;
  endtask

  // A failure stops the run with a nonzero exit code and no figures.
  task automatic fail(input string message);
    $fatal(1, "power_tb: FAIL, %s", message);
  endtask

  initial begin
    int start, locked_at, unknown;

    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("vcd=%s", vcd));
    if ($value$plusargs("trace=%s", trace))
      trace_file = $fopen(trace, "w");

    // The tt set of the logic bench with its random time error
    plant.base       = 1.032e-10;
    plant.slope      = 9.6e-14;
    plant.cell_delay = 10.3e-12;
    plant.jitter     = 3.0e-12;
    plant.seed       = 11;

    // RESET AND START-UP
    repeat (3) @(posedge ref_clk);
    #5000 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write(1, 16'd20);
    write(0, CtrlStart);
    start = cycle;

    locked_at = -1;
    while (cycle - start < LockLimit) begin
      @(negedge ref_clk);
      if (locked === 1'b1) begin
        locked_at = cycle;
        break;
      end
      if (cal_fail === 1'b1)
        fail($sformatf("cal_fail at cycle %0d of the start-up", cycle - start));
    end
    if (locked_at < 0)
      fail($sformatf("no lock within %0d cycles of the CTRL write", LockLimit));
    $display("power_tb: locked %0d cycles after the CTRL write, coarse %0d", locked_at - start,
             coarse);

    repeat (Settle) begin
      @(negedge ref_clk);
      if (locked !== 1'b1 || lock_lost !== 1'b0)
        fail($sformatf("lock dropped %0d cycles after the CTRL write, before the window",
                       cycle - start));
    end

    // WINDOW
    // From one falling edge to another, so the window holds exactly its
    // count of rising edges.
    if (vcd != "") begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
    end
    unknown = 0;
    for (int k = 1; k <= window; k++) begin
      @(negedge ref_clk);
      if (locked !== 1'b1 || lock_lost !== 1'b0 || cal_fail !== 1'b0 || clk_enable !== 1'b1
          || m !== 4'd10)
        fail($sformatf("out of lock at cycle %0d of the window: locked %b, lock_lost %b, cal_fail %b, clk_enable %b, m %0d",
                       k, locked, lock_lost, cal_fail, clk_enable, m));
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown++;
    end
    if (unknown != 0)
      fail($sformatf("%0d unknown output bits in the window", unknown));

    $display("power_tb: window of %0d cycles in lock, coarse %0d, fine %0d", window, coarse,
             8 * $countones(fine_therm) + fine_bin);
    $display("window_cycles = %0d", window);
    $display("window_start_ns = %0.1f", ($realtime - window * 4000.0) / 1000.0);
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
