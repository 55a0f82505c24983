// Self-checking bench of the loop logic closed around the behavioural plant.
`timescale 1ps / 1ps

module logic_tb;

  `include "modes.svh"

  localparam real RefPeriod  = 4.0e-9;
  localparam real SettlePpm  = 500.0;
  localparam real HopLimitUs = 2.0;
  localparam real AlphaLow   = 0.093;
  localparam real AlphaHigh  = 0.150;

  // CTRL words: lock with start-up and dither, lock from the present codes
  localparam logic [15:0] CtrlStart = 16'd13;
  localparam logic [15:0] CtrlClose = 16'd1;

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
  logic        count_gate, div_restart, tdc_dither, locked, lock_lost, cal_fail, reg_error;
  logic        enable_n, clk_enable;

  int          failures = 0;
  string       failed [$];
  string       set_name;
  logic        gate_leak = 1'b0;
  int          restarts = 0;
  int          walks = 0;
  int          gear_changes = 0;
  real         gear_worst = 0.0;

  dhara_logic dut (.*);
  loop_plant plant (.*);

  // FAULTS FOR THE TEST OF THIS TEST
`ifdef FAULT_NO_BUMP
  initial force dut.bump = 1'b0;
`elsif FAULT_NO_RESTART
  initial force dut.div_restart = 1'b0;
`endif

  always #2000 ref_clk = ~ref_clk;

  // MONITORS
  // clk_out must stay gated whenever lock is low in lock mode.
  always @(posedge ref_clk) begin
    #3;
    if (clk_enable && !locked && dut.mode == ModeLock)
      gate_leak = 1'b1;
    if (div_restart)
      restarts++;
  end

  // GEAR CHANGE
  // The code after the switch to nominal gains is compared with the code that
  // the acquisition gains would have given from the same state. Only the
  // integral gain differs between the two, so the difference must stay
  // within Ki*e plus one LSB of the sigma-delta. A walk on the same edge
  // moves the integrator by its step as well, and both codes are clamped
  // to the fine range.
  always @(posedge ref_clk) begin
    real previous, e, with_acquisition, bound, walked;
    if (dut.bump) begin
      previous = dut.integ / 65536.0;
      e        = dut.error / 2.0;
      walked   = !dut.walk ? 0.0 : dut.walk_up ? -dut.walk_step / 1024.0 : dut.walk_step / 1024.0;
      with_acquisition = previous + walked + e * (2.0 * dut.loop_ki / 65536.0 + 2.0 * dut.loop_kp / 4096.0);
      with_acquisition = (with_acquisition < 0.0) ? 0.0 : (with_acquisition > 63.0) ? 63.0 : with_acquisition;
      bound    = 1.0 + $abs(e) * dut.loop_ki / 65536.0;
      #1;
      gear_changes++;
      if ($abs(fine() - with_acquisition) - bound > gear_worst)
        gear_worst = $abs(fine() - with_acquisition) - bound;
    end
    if (dut.walk)
      walks++;
  end

  // HELPERS
  function automatic int fine();
    return 8 * $countones(fine_therm) + fine_bin;
  endfunction

  function automatic int now();
    return plant.cycle;
  endfunction

  // DCO frequency over the 4 reference cycles that start at edge k
  function automatic real window(input int k);
    return (plant.phase_log[k + 4] - plant.phase_log[k]) / (4.0 * RefPeriod);
  endfunction

  task automatic verdict(input string name, input bit ok, input string detail);
    if (ok)
      $display("logic_tb: %s pass, %s", name, detail);
    else begin
      failures++;
      failed.push_back(name);
      $display("logic_tb: %s FAIL, %s", name, detail);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
    #10;
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #10 reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_re   = 1'b1;
    reg_addr = addr;
    @(posedge ref_clk);
    #10 reg_re = 1'b0;
    data = reg_rdata;
  endtask

  // Cycles until locked, or -1 after the limit
  task automatic wait_lock(input int limit, output int taken);
    int start = now();
    taken = -1;
    repeat (limit) begin
      @(posedge ref_clk);
      #10;
      if (locked) begin
        taken = now() - start;
        break;
      end
    end
  endtask

  // Time from edge first to the end of the last window outside the band,
  // with every window up to edge last judged. Negative if the last one is out.
  function automatic real settle_us(input int first, input int last, input int ratio);
    int bad = first - 4;
    for (int k = first; k + 4 < last; k++)
      if ($abs(window(k) / (ratio * 250.0e6) - 1.0) * 1.0e6 > SettlePpm)
        bad = k;
    if (bad + 4 > last - 8)
      return -1.0;
    return (bad + 4 - first) * RefPeriod * 1.0e6;
  endfunction

  // PARAMETER SETS
  // 1/f at band 0 and fine 0, 1/f per fine LSB, TDC cell delay
  task automatic set_plant(input real base, input real slope, input real cell_delay);
    plant.base       = base;
    plant.slope      = slope;
    plant.cell_delay = cell_delay;
  endtask

  task automatic configure(input string name);
    set_name = name;
    plant.disturbance   = 0.0;
    plant.restart_delay = 0.0;
    plant.jitter        = 0.0;
    plant.seed          = 11;
    if (name == "tt")
      set_plant(1.032e-10, 9.6e-14, 10.3e-12);
    else if (name == "ss")
      set_plant(1.8685e-10, 1.17e-13, 14.7e-12);
    else if (name == "ff")
      set_plant(7.63e-11, 5.97e-14, 7.6e-12);
    else if (name == "gain_0.5")
      set_plant(1.032e-10, 9.6e-14, 20.6e-12);
    else if (name == "gain_2")
      set_plant(1.032e-10, 9.6e-14, 5.15e-12);
    else if (name == "tt_jitter") begin
      set_plant(1.032e-10, 9.6e-14, 10.3e-12);
      plant.jitter = 3.0e-12;
    end
    else if (name == "ss_band0")
      set_plant(1.99064e-10, 1.17e-13, 14.7e-12);
    else if (name == "narrow")
      set_plant(2.2727e-10, 1.17e-13, 14.7e-12);
    else if (name == "ff_band255")
      set_plant(7.70e-11, 4.0e-14, 7.6e-12);
    else if (name == "fast")
      set_plant(7.664e-11, 3.5e-14, 7.6e-12);
    else
      $fatal(1, "unknown parameter set %s", name);
  endtask

  task automatic power_on();
    rst_n = 1'b0;
    cycles(3);
    plant.phase     = 0.0;
    plant.mark      = 0.0;
    plant.frequency = 0.0;
    plant.phase_log.delete();
    plant.cycle     = 0;
    #5000 rst_n = 1'b1;
    cycles(4);
  endtask

  // CASES
  task automatic cold_start(input int ratio, input int limit);
    int    taken, first;
    real   settle;
    string name;
    name = $sformatf("cold start %s N %0d", set_name, ratio);
    power_on();
    gate_leak = 1'b0;
    write(1, 16'(ratio));
    first = now();
    write(0, CtrlStart);
    wait_lock(limit, taken);
    cycles(150);
    settle = settle_us(first, now(), ratio);
    verdict(name, taken > 0 && !cal_fail && !gate_leak && settle >= 0.0 && dut.calibrated,
            $sformatf("locked after %0.2f us, settled at %0.2f us, coarse %0d fine %0d, cal_fail %b",
                      taken * RefPeriod * 1.0e6, settle, coarse, fine(), cal_fail));
  endtask

  task automatic normalisation_check();
    real   gain, alpha, worst_low, worst_high;
    bit    ok;
    string detail;
    ok         = dut.calibrated;
    worst_low  = 1.0e9;
    worst_high = 0.0;
    detail     = "alpha";
    for (int k = 0; k < 6; k++) begin
      gain  = (10.0 + 2.0 * k) * 250.0e6 * plant.slope * RefPeriod / plant.cell_delay;
      alpha = dut.control.stored_kp[k] / 4096.0 * gain;
      detail = {detail, $sformatf(" %0.3f", alpha)};
      if (alpha < AlphaLow || alpha > AlphaHigh)
        ok = 1'b0;
    end
    verdict($sformatf("normalisation %s", set_name), ok,
            {detail, $sformatf(" at N 10 to 20 against %0.3f to %0.3f", AlphaLow, AlphaHigh)});
  endtask

  task automatic hop(input int from, input int to, input int limit, input string label = "");
    int    taken, first, restarts_before;
    real   settle;
    string name;
    bit    gated;
    name = $sformatf("hop %s %0.1f to %0.1f GHz%s", set_name, from * 0.25, to * 0.25, label);
    if (!locked || dut.ratio != from) begin
      verdict(name, 1'b0, $sformatf("not locked at N %0d before the hop", from));
      return;
    end
    gate_leak       = 1'b0;
    restarts_before = restarts;
    first           = now();
    write(1, 16'(to));
    cycles(2);
    gated = !clk_enable && m == 4'(to / 2);
    wait_lock(limit, taken);
    cycles(150);
    settle = settle_us(first, now(), to);
    verdict(name, taken > 0 && gated && !gate_leak && restarts == restarts_before + 1 && settle >= 0.0
                  && settle <= HopLimitUs && !cal_fail,
            $sformatf("settled within %0.0f ppm at %0.2f us, locked at %0.2f us, gated %b, restarts %0d",
                      SettlePpm, settle, taken * RefPeriod * 1.0e6, gated, restarts - restarts_before));
  endtask

  task automatic loss_of_lock();
    int          taken, first, lost_at;
    logic [15:0] status, again;
    real         settle;
    if (!locked) begin
      verdict("loss of lock and recovery", 1'b0, "not locked at the start");
      return;
    end
    plant.disturbance = 0.02;
    first   = now();
    lost_at = -1;
    repeat (40) begin
      cycles(1);
      if (lock_lost && lost_at < 0)
        lost_at = now() - first;
    end
    read(6, status);
    read(6, again);
    wait_lock(3000, taken);
    cycles(150);
    settle = settle_us(first + 40, now(), dut.ratio);
    verdict("loss of lock and recovery", lost_at > 0 && status[1] && !again[1] && taken > 0 && settle >= 0.0,
            $sformatf("lock_lost after %0d cycles, STATUS bit %b then %b, locked again after %0.2f us, settled at %0.2f us",
                      lost_at, status[1], again[1], taken * RefPeriod * 1.0e6, settle));
    plant.disturbance = 0.0;
    repeat (40) begin
      cycles(1);
      if (!locked)
        break;
    end
    wait_lock(3000, taken);
  endtask

  // A slow drift of the ring up by 2% and back, as with temperature, needs a
  // walk each way. The first walk uses the default step and the second the
  // step learned from the first.
  task automatic drift_case();
    int  first, walks_before, band_before;
    bit  held;
    real learned, expected, worst, worst_back;
    if (!locked) begin
      verdict("drift with band walks", 1'b0, "not locked at the start");
      return;
    end
    first        = now();
    walks_before = walks;
    band_before  = coarse;
    held         = 1'b1;
    for (int k = 0; k < 12000; k++) begin
      plant.disturbance = 0.02 * ((k < 5000) ? k / 5000.0 : (k < 6000) ? 1.0
                                : (k < 11000) ? (11000 - k) / 5000.0 : 0.0);
      cycles(1);
      held &= locked && !lock_lost;
    end
    worst      = 0.0;
    worst_back = 0.0;
    for (int k = first; k + 4 < now(); k++) begin
      if ($abs(window(k) / (dut.ratio * 250.0e6) - 1.0) > worst)
        worst = $abs(window(k) / (dut.ratio * 250.0e6) - 1.0);
      if (k >= first + 6000 && $abs(window(k) / (dut.ratio * 250.0e6) - 1.0) > worst_back)
        worst_back = $abs(window(k) / (dut.ratio * 250.0e6) - 1.0);
    end
    expected = plant.capacitance(8'(band_before + 1), 7'b0, 3'b0) - plant.capacitance(8'(band_before), 7'b0, 3'b0);
    learned  = dut.control.step_table[carry_length(band_before)] / 1024.0;
    verdict("drift with band walks", held && walks - walks_before >= 2 && coarse == band_before && worst_back < SettlePpm * 1.0e-6
                                     && $abs(learned - expected) < 1.5,
            $sformatf("%0d walks from band %0d, locked throughout %b, learned step %0.2f against %0.2f fine LSB, worst window %0.0f ppm on the way up and %0.0f ppm on the way down",
                      walks - walks_before, band_before, held, learned, expected, worst * 1.0e6, worst_back * 1.0e6));
  endtask

  function automatic int carry_length(input int band);
    int length = 0;
    while (band[length])
      length++;
    return length;
  endfunction

  // In an end band a ring pushed past it needs a walk that is not there, so
  // lock is lost, and the fine code then rails in the end band. At band 0
  // the ring is slowed, at band 255 sped up.
  task automatic beyond_end_band(input string name, input int end_band);
    bit  seen_lost, seen_fail;
    int  band, code, changes;
    real push;
    if (!locked || coarse != end_band) begin
      verdict(name, 1'b0, $sformatf("not locked in band %0d at the start (band %0d)", end_band, coarse));
      return;
    end
    push      = (end_band == 0) ? -0.008 : 0.008;
    seen_lost = 1'b0;
    seen_fail = 1'b0;
    for (int k = 0; k < 8000 && !seen_fail; k++) begin
      plant.disturbance = push * ((k < 2000) ? k / 2000.0 : 1.0);
      cycles(1);
      seen_lost |= lock_lost;
      seen_fail |= cal_fail;
    end
    cycles(4);
    band    = coarse;
    code    = fine();
    changes = 0;
    repeat (200) begin
      cycles(1);
      if (coarse != band || fine() != code)
        changes++;
    end
    verdict(name, seen_lost && seen_fail && changes == 0 && !clk_enable,
            $sformatf("lock_lost %b, cal_fail %b, codes %0d/%0d held with %0d changes, clk_enable %b",
                      seen_lost, seen_fail, band, code, changes, clk_enable));
    plant.disturbance = 0.0;
  endtask

  task automatic gear_case();
    verdict("acquisition gear change", gear_changes > 0 && gear_worst <= 0.0,
            $sformatf("%0d switches, worst excess over the bound %0.2f LSB", gear_changes, gear_worst));
  endtask

  task automatic bad_write();
    int   gate_seen;
    logic was_locked;
    logic [3:0] m_before;
    logic [7:0] coarse_before;
    was_locked    = locked;
    m_before      = m;
    coarse_before = dut.coarse_register;
    write(1, 16'd22);
    gate_seen = 0;
    repeat (50) begin
      cycles(1);
      gate_seen += count_gate;
    end
    verdict("out-of-range RATIO write", was_locked && reg_error && m == m_before && locked && gate_seen == 0,
            $sformatf("reg_error %b, m %0d, locked %b, count_gate cycles %0d", reg_error, m, locked, gate_seen));
    write(2, 16'd256);
    verdict("out-of-range COARSE write", reg_error && dut.coarse_register == coarse_before && locked,
            $sformatf("reg_error %b, COARSE %0d", reg_error, dut.coarse_register));
    write(0, 16'd3);
    cycles(2);
    verdict("out-of-range CTRL write", reg_error && dut.mode == ModeLock && locked,
            $sformatf("reg_error %b, mode %0d", reg_error, dut.mode));
  endtask

  task automatic hold_case();
    int  code_fine, code_band, changes, taken;
    logic gate_open;
    write(0, 16'(ModeHold));
    cycles(2);
    code_fine = fine();
    code_band = coarse;
    plant.disturbance = 0.003;
    changes   = 0;
    gate_open = 1'b1;
    repeat (100) begin
      cycles(1);
      if (fine() != code_fine || coarse != code_band || count_gate)
        changes++;
      gate_open &= clk_enable;
    end
    plant.disturbance = 0.0;
    write(0, CtrlClose);
    wait_lock(2000, taken);
    verdict("hold", changes == 0 && gate_open && taken > 0,
            $sformatf("%0d code changes in 100 cycles with the DCO moved 0.3%%, gate open %b, locked again %0.2f us after closing",
                      changes, gate_open, taken * RefPeriod * 1.0e6));
  endtask

  task automatic bypass_case();
    real expected;
    write(2, 16'd100);
    write(3, 16'd20);
    write(0, 16'(ModeBypass));
    cycles(3);
    expected = 1.0 / (plant.base + plant.slope * plant.capacitance(8'd100, 7'b0000011, 3'd4));
    verdict("bypass", coarse == 100 && fine() == 20 && clk_enable && !count_gate
                      && $abs(plant.frequency / expected - 1.0) < 1.0e-9,
            $sformatf("coarse %0d fine %0d, DCO %0.4f GHz against %0.4f GHz", coarse, fine(),
                      plant.frequency / 1.0e9, expected / 1.0e9));
  endtask

  task automatic failed_calibration(input string name, input string plant_set, input int ratio,
                                   input int limit);
    int  taken, changes, band, code;
    bit  seen;
    configure(plant_set);
    power_on();
    write(1, 16'(ratio));
    write(0, CtrlStart);
    seen = 1'b0;
    repeat (limit) begin
      cycles(1);
      if (cal_fail) begin
        seen  = 1'b1;
        taken = now();
        break;
      end
    end
    cycles(4);
    band    = coarse;
    code    = fine();
    changes = 0;
    repeat (200) begin
      cycles(1);
      if (coarse != band || fine() != code)
        changes++;
    end
    verdict(name, seen && cal_fail && changes == 0 && !locked && !clk_enable,
            $sformatf("cal_fail %b at %0.2f us in state %0d, codes %0d/%0d held with %0d changes, clk_enable %b",
                      cal_fail, taken * RefPeriod * 1.0e6, dut.control.state, band, code, changes, clk_enable));
  endtask

  // SEQUENCE
  string sets [6] = '{"tt", "ss", "ff", "gain_0.5", "gain_2", "tt_jitter"};

  initial begin
    foreach (sets[i]) begin
      configure(sets[i]);
      cold_start(20, 20000);
      normalisation_check();
      hop(20, 10, 2000);
      hop(10, 20, 2000);
      hop(20, 18, 2000);
      cold_start(10, 20000);
      if (sets[i] == "tt") begin
        hop(10, 20, 2000, " after the cold start at N 10");
        plant.restart_delay = 60.0e-12;
        hop(20, 10, 2000, " with the divider restarted 60 ps late");
        plant.restart_delay = -60.0e-12;
        hop(10, 20, 2000, " with the divider restarted 60 ps early");
        plant.restart_delay = 0.0;
        drift_case();
        loss_of_lock();
        bad_write();
        hold_case();
        bypass_case();
      end
    end
    configure("ss_band0");
    cold_start(20, 20000);
    beyond_end_band("walk beyond the end band", 0);
    configure("ff_band255");
    cold_start(10, 20000);
    beyond_end_band("walk beyond the slowest band", 255);
    failed_calibration("calibration cannot succeed", "narrow", 20, 30000);
    failed_calibration("calibration cannot succeed at the slowest band", "fast", 10, 600);
    gear_case();

    $display("failures = %0d", failures);
    foreach (failed[i])
      $display("failed: %s", failed[i]);
    $finish;
  end

endmodule
