// Self-checking bench of the loop logic closed around the behavioural plant.
`timescale 1ps / 1ps

// DELIBERATE TEST BUGS
// tests/logic.test runs this bench on copies of the RTL with each patch of
// tests/logic/bugs applied, and each must fail the cases named there:
//   doubled_ki        loop filter increments, acquisition gear change
//   doubled_kp        loop filter increments, acquisition gear change
//   flipped_sign      loop filter increments, and most loop cases
//   acquisition_bump  acquisition gear change, loop filter increments
//   doubled_ki_gains  the normalisation cases
//   no_restart        every hop

module logic_tb;

  `include "modes.svh"

  localparam real RefPeriod  = 4.0e-9;
  localparam real SettlePpm  = 500.0;
  localparam real HopLimitUs = 2.0;
  localparam real AlphaLow   = 0.093;
  localparam real AlphaHigh  = 0.150;
  localparam real ZeroMhz    = 1.5;
  localparam real TimeOutUs  = 2.048;  // 512 cycles without lock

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
  logic        count_gate, div_restart, locked, lock_lost, cal_fail, reg_error;
  logic [2:0]  tdc_dither;
  logic        enable_n, clk_enable;

  int          failures = 0;
  string       failed [$];
  string       set_name;
  logic        gate_leak = 1'b0;
  int          restarts = 0;
  int          walks = 0;
  int          gear_changes = 0;
  int          gear_misses = 0;
  real         gear_worst = 0.0;
  real         kick_worst = 0.0;
  real         e_last = 0.0;       // error, gains and code offset of the edge before
  real         kp_last = 0.0;
  real         ki_last = 0.0;
  real         kick_last = 0.0;
  int          windows = 0;
  int          filter_cycles = 0;
  int          filter_misses = 0;
  string       filter_first_miss = "";
  int          change_state = -1;

  dhara_logic dut (.*);
  loop_plant plant (.*);

  always #2000 ref_clk = ~ref_clk;

  // A run that goes on past 5 ms of simulated time (the bench takes about
  // 0.7 ms) stops without its failures line, so the bench reports it.
  initial begin
    #5.0e9;
    $display("logic_tb: watchdog, the bench ran past 5 ms of simulated time");
    $finish;
  end

  // MONITORS
  // clk_out must stay gated whenever lock is low in lock mode.
  always @(posedge ref_clk) begin
    #3;
    if (clk_enable && !locked && dut.mode == ModeLock)
      gate_leak = 1'b1;
    if (div_restart)
      restarts++;
  end

  // FILTER INCREMENTS
  // On every edge where the loop runs, the integrator and the code after
  // the edge are computed from the state, error and gains taken before it:
  //   integrator += Ki·e, plus a walk step, plus (Kp,acq - Kp)·e' on the
  //   first edge at the nominal gains, with e' and Kp,acq of the edge before
  //   y = integrator + Kp·e, both clamped to 0..63
  // The code must be y rounded down, or up by the sigma-delta's carry. A
  // doubled gain or a flipped sign in either path misses here. At each
  // switch the gains of the edge before must be twice those after it, and
  // the filter's own y must match on both edges, so the code has no kick.
  always @(posedge ref_clk) begin
    real e, integ_expected, y, walked, kp_before, ki_before, integ_after, bump_step, y_filter, kick;
    logic run, bump, walk, walk_up;
    logic [15:0] walk_step;
    int code;
    run       = dut.filter_command == 2'd1;
    bump      = dut.bump;
    walk      = dut.walk;
    walk_up   = dut.walk_up;
    walk_step = dut.walk_step;
    e         = dut.fine_error / 16.0;
    kp_before = dut.loop_kp / 4096.0;
    ki_before = dut.loop_ki / 65536.0;
    y_filter  = dut.filter.y / 65536.0;
    integ_expected = dut.integ / 65536.0 + e * ki_before;
    kick      = 0.0;
    #1;
    if (run && rst_n) begin
      walked    = !walk ? 0.0 : walk_up ? -(walk_step / 1024.0) : walk_step / 1024.0;
      bump_step = bump ? e_last * (kp_last - kp_before) : 0.0;
      integ_expected += walked + bump_step;
      integ_expected = (integ_expected < 0.0) ? 0.0 : (integ_expected > 63.0) ? 63.0 : integ_expected;
      y           = integ_expected + e * kp_before;
      y           = (y < 0.0) ? 0.0 : (y > 63.0) ? 63.0 : y;
      kick        = y_filter - y;
      integ_after = dut.integ / 65536.0;
      code        = dut.fine;
      filter_cycles++;
      if ($abs(integ_after - integ_expected) > 2.0 / 65536.0 || code < $floor(y - 1.0e-6)
          || code > $floor(y + 1.0e-6) + 1) begin
        filter_misses++;
        if (filter_first_miss == "")
          filter_first_miss = $sformatf("first at %0d ns: e %0.1f, integrator %0.4f against %0.4f, code %0d against y %0.3f",
                                        now() * 4, e, integ_after, integ_expected, code, y);
      end
      if (bump) begin
        gear_changes++;
        if ($abs(integ_after - integ_expected) > 2.0 / 65536.0 || $abs(kick) > 2.0 / 65536.0
            || $abs(kick_last) > 2.0 / 65536.0
            || kp_last * 4096.0 != doubled(16'(int'(kp_before * 4096.0)))
            || ki_last * 65536.0 != doubled(16'(int'(ki_before * 65536.0))))
          gear_misses++;
        if ($abs(integ_after - integ_expected) > gear_worst)
          gear_worst = $abs(integ_after - integ_expected);
        if ($abs(kick_last) > kick_worst)
          kick_worst = $abs(kick_last);
        if ($abs(kick) > kick_worst)
          kick_worst = $abs(kick);
      end
    end
    e_last    = e;
    kp_last   = kp_before;
    ki_last   = ki_before;
    kick_last = kick;
    if (walk)
      walks++;
  end

  // Search windows opened
  always @(posedge count_gate)
    windows++;

  // The state in which the sequencer last saw a RATIO write
  always @(posedge ref_clk)
    if (dut.ratio_change)
      change_state = dut.control.state;

  // HELPERS
  // Acquisition gain from the nominal one, saturating at the register's top
  function automatic real doubled(input logic [15:0] gain);
    return (gain >= 16'h8000) ? 65535.0 : 2.0 * gain;
  endfunction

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

  // A write from the next falling edge, taken on the rising edge after it
  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    write_now(addr, data);
  endtask

  // A write from now, for a caller already at a falling edge
  task automatic write_now(input logic [3:0] addr, input logic [15:0] data);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #10 reg_we = 1'b0;
  endtask

  // Codes 4 cycles on, and how often they change over the next 200
  task automatic held_codes(output int band, output int code, output int changes);
    cycles(4);
    band    = coarse;
    code    = fine();
    changes = 0;
    repeat (200) begin
      cycles(1);
      if (coarse != band || fine() != code)
        changes++;
    end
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
    plant.scale         = 1.0;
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
    real   gain, alpha, worst_low, worst_high, zero;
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
    // The PI zero sits at Ki/Kp = 2π·1.5 MHz·T_ref whatever the gain read.
    detail = {detail, $sformatf(" at N 10 to 20 against %0.3f to %0.3f, zero", AlphaLow, AlphaHigh)};
    for (int k = 0; k < 6; k++) begin
      zero = dut.control.stored_ki[k] / 65536.0 / (dut.control.stored_kp[k] / 4096.0)
             / (2.0 * 3.14159265 * RefPeriod) / 1.0e6;
      detail = {detail, $sformatf(" %0.2f", zero)};
      if ($abs(zero / ZeroMhz - 1.0) > 0.05)
        ok = 1'b0;
    end
    verdict($sformatf("normalisation %s", set_name), ok,
            {detail, $sformatf(" MHz against %0.2f MHz within 5%%", ZeroMhz)});
  endtask

  task automatic hop(input int from, input int to, input int limit, input string label = "");
    int    taken, first, restarts_before, windows_before;
    real   settle;
    string name;
    bit    gated;
    name = $sformatf("hop %s %0.1f to %0.1f GHz%s", set_name, from * 0.25, to * 0.25, label);
    windows_before = windows;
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
            $sformatf("settled within %0.0f ppm at %0.2f us, locked at %0.2f us, gated %b, restarts %0d, %0d search windows",
                      SettlePpm, settle, taken * RefPeriod * 1.0e6, gated, restarts - restarts_before,
                      windows - windows_before));
  endtask

  // SEEDED SEARCH
  // A hop to a ratio with a stored seed, the seed first moved by the stale
  // bands given. A correct seed must need one window and settle within the
  // 1 us stretch row. A seed nine or more bands off must fall back to the
  // full search (at least nine windows) and settle within 2 us, and one
  // three bands off must settle within 2 us either way.
  localparam real SeededLimitUs = 1.0;

  task automatic seeded_hop(input int from, input int to, input int stale, input string label = "");
    int    taken, first, index, windows_before, opened, moved;
    logic [15:0] seed;
    real   settle, limit;
    string name;
    bit    windows_ok;
    index = (to - 10) / 2;
    if (stale == 0)
      name = $sformatf("seeded hop %s %0.1f to %0.1f GHz%s", set_name, from * 0.25, to * 0.25, label);
    else if (stale < 0)
      name = $sformatf("seeded hop %s %0.1f to %0.1f GHz, seed %0d bands low", set_name, from * 0.25,
                       to * 0.25, -stale);
    else
      name = $sformatf("seeded hop %s %0.1f to %0.1f GHz, seed %0d bands high", set_name, from * 0.25,
                       to * 0.25, stale);
    if (!locked || dut.ratio != from || !dut.calibrated) begin
      verdict(name, 1'b0, $sformatf("not locked and calibrated at N %0d before the hop", from));
      return;
    end
    seed  = dut.control.seed_band[index];
    moved = seed[15:8] + stale;
    moved = (moved < 0) ? 0 : (moved > 255) ? 255 : moved;
    if (stale != 0)
      dut.control.seed_band[index] = 16'(moved * 256);
    gate_leak      = 1'b0;
    windows_before = windows;
    first          = now();
    write(1, 16'(to));
    wait_lock(2000, taken);
    cycles(150);
    opened = windows - windows_before;
    settle = settle_us(first, now(), to);
    limit  = (stale == 0) ? SeededLimitUs : HopLimitUs;
    if (stale == 0)
      windows_ok = opened == 1;
    else if (stale >= 9 || stale <= -9)
      windows_ok = opened >= 9;
    else
      windows_ok = opened >= 1;
    verdict(name, taken > 0 && !gate_leak && settle >= 0.0 && settle <= limit && windows_ok && !cal_fail,
            $sformatf("settled within %0.0f ppm at %0.2f us (limit %0.1f us), locked at %0.2f us, %0d search windows, seed from band %0d, band %0d",
                      SettlePpm, settle, limit, taken * RefPeriod * 1.0e6, opened, moved, coarse));
  endtask

  // A slow fall of the node capacitance in lock at N = 10, as with
  // temperature, walks the band there up many times. The stored band at N = 20
  // must move with it, so the hop back needs one window.
  task automatic temperature_ramp();
    int  walks_before, band_before;
    logic [15:0] seed_before;
    bit  held;
    if (!locked || dut.ratio != 10) begin
      verdict("seeded hop after a temperature ramp", 1'b0, "not locked at N 10 at the start");
      return;
    end
    walks_before = walks;
    band_before  = coarse;
    seed_before  = dut.control.seed_band[5];
    held         = 1'b1;
    for (int k = 0; k < 24000; k++) begin
      plant.scale = 1.0 - 0.05 * k / 24000.0;
      cycles(1);
      held &= !lock_lost;
    end
    cycles(400);
    $display("logic_tb: temperature ramp, %0d walks at N 10 from band %0d to %0d, lock held %b, seed at N 20 from band %0.2f to %0.2f",
             walks - walks_before, band_before, coarse, held, seed_before / 256.0, dut.control.seed_band[5] / 256.0);
    seeded_hop(10, 20, 0, " after a temperature ramp");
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
    held_codes(band, code, changes);
    verdict(name, seen_lost && seen_fail && changes == 0 && !clk_enable,
            $sformatf("lock_lost %b, cal_fail %b, codes %0d/%0d held with %0d changes, clk_enable %b",
                      seen_lost, seen_fail, band, code, changes, clk_enable));
    plant.disturbance = 0.0;
  endtask

  task automatic gear_case();
    verdict("acquisition gear change", gear_changes > 0 && gear_misses == 0,
            $sformatf("%0d switches, %0d with the integrator off (Kp,acq - Kp)·e, the code off on either side or the gains not doubled before the switch, worst integrator error %0.3f LSB, worst code offset %0.3f LSB",
                      gear_changes, gear_misses, gear_worst, kick_worst));
  endtask

  task automatic increments_case();
    string detail;
    detail = $sformatf("%0d cycles with the loop running, %0d off Ki·e and Kp·e taken before the edge",
                       filter_cycles, filter_misses);
    if (filter_misses != 0)
      detail = {detail, ", ", filter_first_miss};
    verdict("loop filter increments", filter_cycles > 10000 && filter_misses == 0, detail);
  endtask

  // RATIO WRITE IN EVERY STATE
  // The write is placed so that the sequencer sees it in the state named.
  // The loop must end locked and settled at the ratio written, with no
  // cal_fail unless it was already set.
  task automatic ratio_end(input string state_name, input int state_code, input int ratio,
                           input int first, input int limit, input bit fail_expected);
    int  taken;
    real settle;
    wait_lock(limit, taken);
    cycles(150);
    settle = settle_us(first, now(), ratio);
    verdict($sformatf("RATIO write in %s", state_name),
            change_state == state_code && taken > 0 && m == 4'(ratio / 2) && settle >= 0.0
            && cal_fail == fail_expected,
            $sformatf("seen in state %0d, locked %b after %0.2f us at m %0d, settled at %0.2f us, cal_fail %b",
                      change_state, locked, (now() - first) * RefPeriod * 1.0e6, m, settle, cal_fail));
  endtask

  // Reset, then the start write, with the time of its edge
  task automatic start_write(output int first);
    power_on();
    change_state = -1;
    write(0, CtrlStart);
    first = now();
  endtask

  task automatic ratio_in_every_state();
    int first;
    // Idle, in bypass: the write sets the modulus, the search waits for CTRL.
    configure("tt");
    power_on();
    change_state = -1;
    first = now();
    write(1, 16'd12);
    write(0, CtrlStart);
    ratio_end("Idle", 0, 12, first, 20000, 1'b0);
    // Ring: the write on the edge after the start write
    start_write(first);
    write(1, 16'd14);
    ratio_end("Ring", 2, 14, first, 20000, 1'b0);
    // Prepare and Normalise, in calibration: taken when the last set is stored
    start_write(first);
    do @(negedge ref_clk);
    while (!(dut.control.state == 6 && dut.control.calibrating && dut.control.dwell == 127
             && dut.control.lock && !dut.control.walk_now) && now() < first + 20000);
    write_now(1, 16'd16);
    ratio_end("Prepare", 7, 16, first, 20000, 1'b0);
    start_write(first);
    do @(negedge ref_clk);
    while (dut.control.state != 8 && now() < first + 20000);
    write_now(1, 16'd18);
    ratio_end("Normalise", 8, 18, first, 20000, 1'b0);
    // Out of calibration, each from its own cold start to lock at N = 20
    // and a hop to N = 10 begun
    hop_write_in("Search", 3);
    hop_write_in("Restart", 4);
    hop_write_in("Acquire", 5);
    hop_write_in("Track", 6);
    // Close: the loop closed from the present codes
    if (!locked) begin
      power_on();
      write(0, CtrlStart);
      wait_lock(20000, first);
    end
    change_state = -1;
    write(0, CtrlClose);
    cycles(100);
    first = now();
    write(1, 16'd12);
    ratio_end("Close", 1, 12, first, 2000, 1'b0);
    // Fail: after a calibration that could not succeed at N = 18
    configure("narrow");
    power_on();
    write(0, CtrlStart);
    do @(negedge ref_clk);
    while (!cal_fail && now() < 30000);
    change_state = -1;
    cycles(20);
    first = now();
    write(1, 16'd12);
    ratio_end("Fail", 9, 12, first, 2000, 1'b1);
  endtask

  // From lock, a hop from the present ratio is written, and a second ratio
  // is written once the sequencer is in the state named. Track is caught
  // before lock.
  task automatic hop_write_in(input string state_name, input int state_code);
    int from, to, first;
    power_on();
    write(0, CtrlStart);
    wait_lock(20000, first);
    from = dut.ratio;
    to   = 14;
    if (!locked) begin
      verdict($sformatf("RATIO write in %s", state_name), 1'b0, "not locked at the start");
      return;
    end
    change_state = -1;
    first = now();
    write(1, 16'd10);
    do @(negedge ref_clk);
    while (!(dut.control.state == state_code && !locked
             && (state_code != 4 || dut.control.timer == 0)) && now() < first + 2000);
    write_now(1, 16'(to));
    ratio_end(state_name, state_code, to, first, 2000, 1'b0);
  endtask

  // BAND 0
  // A ring that 5.0 GHz needs at fine c in band 0 must lock there, with its
  // gain set inside the window and no loss of lock over 2,000 cycles.
  task automatic band0_lock(input real code);
    int taken, searches;
    bit held;
    string when;
    set_name = $sformatf("band0_fine_%0.2f", code);
    set_plant(2.0e-10 - 1.17e-13 * code, 1.17e-13, 14.7e-12);
    plant.disturbance = 0.0;
    plant.jitter      = 0.0;
    power_on();
    write(0, CtrlStart);
    wait_lock(20000, taken);
    held     = 1'b1;
    searches = 0;
    repeat (2000) begin
      cycles(1);
      held &= locked && !lock_lost && !cal_fail;
      if (dut.control.state == 3)
        searches++;
    end
    if (taken > 0)
      when = $sformatf("after %0.2f us", taken * RefPeriod * 1.0e6);
    else
      when = "never in 20000 cycles";
    verdict($sformatf("band-0 lock at fine %0.2f", code),
            taken > 0 && held && searches == 0 && coarse == 0 && !cal_fail,
            $sformatf("locked %b %0s in band %0d at fine %0d, held for 2000 cycles %b with %0d search cycles, cal_fail %b",
                      locked, when, coarse, fine(), held, searches, cal_fail));
    normalisation_check();
  endtask

  // A ring that band 0 at fine 0 leaves short of 5.0 GHz by the fraction
  // given must raise cal_fail within 7 us (two searches and two time-outs),
  // hold its codes and keep the gate closed. Three ways in:
  //   cold start: the ring is short from the start, and the time runs from
  //     the first search at N = 20
  //   acquisition: the ss_band0 ring (5.0 GHz in band 0 near fine 8) slows
  //     in one step as the first acquisition at N = 20 begins, after a
  //     search that kept band 0, and the time runs from the step
  //   lock: the same ring slows in one step in lock in band 0, and the time
  //     runs from the step
  localparam real ShortLimitUs = 7.0;

  task automatic band0_short(input real fraction, input int way);
    int  start, raised, changes, band, code, taken;
    bit  seen_lost;
    real slowed;
    string name, from, taken_text;
    from = (way == 0) ? "first search at N 20" : "step";
    if (way == 0)
      name = $sformatf("band 0 short of the target by %0.1f%% at a cold start", fraction * 100.0);
    else if (way == 1)
      name = $sformatf("band 0 short of the target by %0.1f%% from acquisition", fraction * 100.0);
    else
      name = $sformatf("band 0 short of the target by %0.1f%% in lock", fraction * 100.0);
    set_name = name;
    if (way == 0)
      set_plant(2.0e-10 / (1.0 - fraction), 1.17e-13, 14.7e-12);
    else
      set_plant(1.99064e-10, 1.17e-13, 14.7e-12);
    slowed = (1.0 - fraction) * 5.0e9 * plant.base - 1.0;
    plant.disturbance = 0.0;
    plant.jitter      = 0.0;
    power_on();
    write(0, CtrlStart);
    start = -1;
    if (way == 2) begin
      wait_lock(20000, taken);
      if (!locked || coarse != 0) begin
        verdict(name, 1'b0, $sformatf("not locked in band 0 at the start (band %0d)", coarse));
        return;
      end
      plant.disturbance = slowed;
      start = now();
    end
    raised    = -1;
    seen_lost = 1'b0;
    repeat (30000) begin
      cycles(1);
      seen_lost |= lock_lost;
      if (start < 0 && way == 0 && dut.control.state == 3 && dut.control.ratio_index == 5)
        start = now();
      if (start < 0 && way == 1 && dut.control.state == 5 && dut.control.ratio_index == 5) begin
        plant.disturbance = slowed;
        start = now();
      end
      if (cal_fail) begin
        raised = now();
        break;
      end
    end
    held_codes(band, code, changes);
    if (raised > 0 && start > 0)
      taken_text = $sformatf("%0.2f us", (raised - start) * RefPeriod * 1.0e6);
    else
      taken_text = "never in 30000 cycles";
    verdict(name, start > 0 && raised > 0 && (raised - start) * RefPeriod * 1.0e6 <= ShortLimitUs
                  && changes == 0 && !clk_enable && !locked && (seen_lost || way != 2),
            $sformatf("cal_fail %b %0s after the %0s (limit %0.1f us), lock_lost %b, codes %0d/%0d held with %0d changes, clk_enable %b",
                      cal_fail, taken_text, from, ShortLimitUs, seen_lost, band, code, changes, clk_enable));
    plant.disturbance = 0.0;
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
    held_codes(band, code, changes);
    verdict(name, seen && cal_fail && changes == 0 && !locked && !clk_enable,
            $sformatf("cal_fail %b at %0.2f us in state %0d, codes %0d/%0d held with %0d changes, clk_enable %b",
                      cal_fail, taken * RefPeriod * 1.0e6, dut.control.state, band, code, changes, clk_enable));
  endtask

  // SEQUENCE
  string sets [6] = '{"tt", "ss", "ff", "gain_0.5", "gain_2", "tt_jitter"};
  real   short_fractions [3] = '{0.007, 0.015, 0.02};

  int    stale_bands [4] = '{3, -3, 9, -9};

  initial begin
    foreach (sets[i]) begin
      configure(sets[i]);
      cold_start(20, 20000);
      normalisation_check();
      hop(20, 10, 2000);
      hop(10, 20, 2000);
      hop(20, 18, 2000);
      if (sets[i] == "ff" || sets[i] == "ss") begin
        seeded_hop(18, 10, 0);
        seeded_hop(10, 20, 0);
        // stale seeds at N = 10 on ff and N = 20 on ss
        foreach (stale_bands[j])
          if (sets[i] == "ff") begin
            seeded_hop(20, 10, stale_bands[j]);
            seeded_hop(10, 20, 0);
          end else begin
            seeded_hop(20, 10, 0);
            seeded_hop(10, 20, stale_bands[j]);
          end
        if (sets[i] == "ff") begin
          seeded_hop(20, 10, 0);
          temperature_ramp();
        end
      end
      if (sets[i] == "tt") begin
        seeded_hop(18, 10, 60, " far off");
      end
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
    ratio_in_every_state();
    band0_lock(0.85);
    band0_lock(1.7);
    band0_lock(3.4);
    band0_lock(5.4);
    band0_lock(6.4);
    for (int way = 0; way < 3; way++)
      foreach (short_fractions[i])
        band0_short(short_fractions[i], way);
    gear_case();
    increments_case();

    $display("simulated %0.1f us", $realtime / 1.0e6);
    $display("failures = %0d", failures);
    foreach (failed[i])
      $display("failed: %s", failed[i]);
    $finish;
  end

endmodule
