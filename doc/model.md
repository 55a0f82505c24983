# Loop model

The loop model is an ngspice deck with no transistors. A Verilog-A DCO with the divider and the frequency counter inside it, a Verilog-A quantiser with XSPICE flops for the TDC, and the RTL through d_cosim close the loop at ratio N, either from preset codes or through the logic's whole start-up sequence. The logic sees exactly the ports of the transistor decks (spice/logic_cosim.sp and the d_cosim wrapper), so a new RTL drops in unchanged. Both Verilog-A files are compiled by OpenVAF into `build/model/` by `make model`, which `make all` runs. The deck is written by the procs in `scripts/model.tcl`. The model bench fits it at every ratio and both temperature ends and prints the bandwidth and margin rows (Model bench), the loop bench runs the start-up and the settling run at every corner (As the settling run), and `benches/model.tcl` runs the other cases by hand.

    make all
    tclsh benches/model.tcl FOLDER CORNER LOOP_FOLDER CASE...

LOOP_FOLDER is the sign-off folder of a loop bench run at CORNER. The model takes the DCO search lines, the preset codes and the TDC figures (`tdc_cell_delay_ps`, `tdc_threshold_ps`) from its `command.log`. Two environment variables change a run: MODEL_MAX_STEP (10p unless set) and MODEL_TDC_THRESHOLD (in s, in place of the loop bench's threshold). The hop case also needs MODEL_DIVIDER, the folder of a divider bench run at CORNER that holds its restart deck, and takes its restart phases from MODEL_HOP_PHASES (0 0.25 0.5 0.75 unless set).

`make model-test`, which `make test` runs, checks the compiled models in one ngspice run at the decks' 10 ps maximum step against the Tcl law that the fit and the deck use:

- the DCO frequency from the phase drift and from the freq output at two fine codes, at N = 20 and 10, and in bands 200 and 255, which set the upper coarse bits (within 1 ppm)
- the div edges at f/N from their crossings (within 100 ppm)
- the lead of a held phase (within 0.01 ps)
- the counter through two gate windows of 32 and 16 ns, from 0 and from 30,000 edges (more than a cold start counts): the count within 0.01 edge of f/2 times the gated time, held while the gate is low, and every bit at a full level reading floor(count) modulo 1024
- the lead of a divider restarted from -150 ps by a 4 ns pulse, before it, at its end and 12 ns later, and of two restarted with a lag of 50 ps and half an f/2 period, one from restart_phase alone and one with a quarter of it on restart_offset (within 0.5 ps)
- the frequency after a step to a faster band with half the band step of plate lag and a 3 ns time constant, and after a step to a slower band with none, each over a window 0.1 to 3.1 ns and 10 to 20 ns after the step (within 20 ppm)
- the TDC code at leads of 0, 2.5, -100 and 100 ps

## DCO and divider

`model/dco.va` (module dhara_dco) takes the code lines as voltages. The codes are linear in the line voltages, so the 20 ps edges of the logic's output bridges give smooth steps and no event is needed:

    c = sum_i 2^i V(coarse_i) / vdd                   (i = 0 to 7)
    k = (8 sum_j V(fine_therm_j) + 4 V(fine_bin_2) + 2 V(fine_bin_1) + V(fine_bin_0)) / vdd
    N = 2 sum_i 2^i V(m_i) / vdd                      (or the ratio parameter)
    T32(c) = piecewise linear through (band_n, 1/freq_n), n = 1..bands
    P(c)   = piecewise linear through (band_n, fine_n)
    b' = 1e12 dT32/dt - b/lag_tau - max(b, 0)/50 ps       (b in ps, 0 at the start)
    f = 1 / (T32(c) + lag_amplitude min(b, 0) + (k - 32) P(c))

The period is linear in the fine code because 1/f is close to linear in the bank capacitance, so one fine step is df = -f^2 P and grows as f^2. The fine period P itself grows by some 10% from the top bands to the bottom ones, so the table holds it for each band. OpenVAF takes no array parameters, so the table is up to eight scalar triples, extrapolated beyond its end bands. The bank has 8 bits, so bands run from 0 to 255, and the fit and the deck stop on a band outside that range.

The node `behind` (b) holds T32 less a copy of it that follows with the coarse plates' time constant. A step to a faster band makes b negative, and the ring then runs fast by lag_amplitude of the band step in period, decaying with lag_tau, as a coarse cell that is switched off leaves its plate low (DCO notes, Coarse plates). A cell switched on pulls its plate down at once, so a positive b is let go within 50 ps, and a slower band has no lag. The release also clears the jump of the code lines at the start of a run under uic. With lag_amplitude 0 the law is the table alone.

The divider is a phase division. The node `phase` integrates the divided clock's phase less the reference's, in cycles, so it stays small against the relative tolerance over a long run:

    d(phase)/dt = f/N - f_ref          (0 before the closing time)
    psi = phase + phase_start
    div = vdd/2 (1 + tanh(100 sin(2 pi (f_ref (t - ref_edge) + psi))))
    clk = vdd/2 (1 + tanh(100 sin(2 pi N (f_ref (t - ref_edge) + psi))))
    lead = wrap(psi + f_ref ref_delay) N / f,   wrap(x) = x - floor(x + 1/2)

A change of N changes the rate and not the phase, as a counter that loads its modulus at the terminal count would. While div_restart is high, a pull term is added to the rate,

    d(phase)/dt = f/N - f_ref - restart_rate r sin(2 pi (psi + f_ref ref_delay + (restart_delay + (restart_phase + u) 2/f) f/N)) / (2 pi)

with r the restart line over the supply and u the restart_offset input in volts. It pulls the divided phase to the nearest whole div cycle of the reference less a lag, so the next div edge follows a reference edge by restart_delay plus restart_phase of an f/2 period. The transistor div_counter releases its count on the first edge of f/2 after the pulse, so its first div edge comes a fixed delay and 0 to 1 period of f/2 late (Divider notes, Restart), and restart_phase stands for where that edge falls. restart_offset adds to it during a run, so one start-up can serve hops at several phases. With all three at 0 the div edge falls on the reference edge. At 2e10/s the pull settles within 1 ns of the 4 ns pulse from any start short of half a cycle, and it leaves an offset of the frequency error over the rate (0.15 ps at 0.3% off). `clk` is for plots only: no capacitor loads it, so it sets no time step.

The counter follows freq_counter: f/2 edges while count_gate is high, held while it is low, never cleared, modulo 1024. The node `count` integrates them, and the bits are read from it with no event:

    d(count)/dt = g f/2,   g = count_gate / vdd, limited to 0..1
    edges = count + count_start
    freq_count_i = vdd/2 (1 - tanh(S 2^i/pi sin(pi edges / 2^i)))

Bit i is floor(edges) bit i. The scale 2^i/pi gives every bit the same slope at its step, S = 1000 per edge, so a bit is within 1% of the supply of its rail from 0.0023 edge either side of its step, and all the bits of one carry step together. The count starts at half an edge, because a whole count would leave every bit at half the supply. The node grows to some 20,000 edges over a cold start. It is a plain integral of a source that does not depend on it, so the relative tolerance does not enter, and the check above reads it within 2e-4 edge at 30,000. `lead` is the time by which the div edge leads the reference edge, in ps, and it is the model's div edge-time error. ref_delay delays the reference grid, which is how a reference phase step reaches the model.

| port | direction | meaning |
|---|---|---|
| coarse_0 .. coarse_7, fine_therm_0 .. fine_therm_6, fine_bin_0 .. fine_bin_2 | in | code lines from the logic |
| m_0 .. m_3 | in | divider modulus M = N/2 from the logic |
| ref_delay | in | delay of the reference edges, in ps (1 V = 1 ps) |
| count_gate | in | counter window from the logic |
| div_restart | in | divider restart from the logic |
| restart_offset | in | fraction of an f/2 period added to restart_phase (1 V = one period) |
| phase | state | divided phase less the reference's, in cycles, left open and started at 0 V under uic |
| count | state | f/2 edges counted, left open and started at 0 V under uic |
| behind | state | T32 less its lagged copy, in ps, left open and started at 0 V under uic |
| div, clk | out | divided clock and DCO clock |
| freq_count_0 .. freq_count_9 | out | count modulo 1024, to the logic |
| lead | out | lead of div on the reference, in ps |
| freq | out | DCO frequency, in GHz (1 V = 1 GHz) |
| vdd, vss | supply | output levels only |

| parameter | meaning |
|---|---|
| bands | entries of the table in use, 2 to 8 |
| band_n, freq_n, fine_n | band, its frequency at fine 32 and the period added by one fine LSB there (s), bands ascending |
| lag_amplitude, lag_tau | coarse plates' overshoot, as a fraction of a faster band step in period, and its time constant |
| f_ref, ref_edge | reference frequency and the time of one of its rising edges at half the supply |
| phase_start, closing | start phase (div cycles ahead of the reference) and the time before which the phase is held (0 lets it run from the start) |
| ratio | N, or 0 to take it from the m inputs |
| sharpness | slope of the div and clk edges (100) |
| restart_rate | pull of div_restart on the phase (2e10/s) |
| restart_delay, restart_phase | lag of div behind the reference edge after a restart: a delay (s) and a fraction of an f/2 period (0 to 1) |
| count_sharpness, count_start | slope of a counter bit at its step (1000 per edge) and the count at the start (0.5) |

## TDC

`model/tdc.va` (module dhara_tdc) turns the lead into the 16 tap levels at the sampling instant. Its dither inputs (tdc_dither_0 to tdc_dither_2 from the logic) delay the sampling instant by the shift measured at their code, shift_1 to shift_7 (none at code 0), as the dither units do on the transistor TDC's reference path. Between levels the shift is interpolated over the three bits, so it is smooth while a bit moves and exact once the bits have settled. Tap k is high when the lead plus that shift exceeds threshold + (k - 8)·cell_delay, with a tanh edge 0.1 ps wide, so the code is

    code = min(16, max(0, 8 + ceil((lead + shift_d - threshold) / cell_delay)))

with d the dither code. Zero lead reads 8 for any threshold from 0 to one cell at code 0, and the code saturates at 0 and 16. XSPICE flops then do what the transistor TDC does: an adc_bridge at half the supply, a d_dff per tap on the rising ref_clk edge, a d_dff per tap on the falling edge (through a d_inverter), and a dac_bridge with 20 ps edges to tdc_code. Every XSPICE delay is 1 ps. In these cases the lead moves by less than 0.05 ps in a 10 ps step (4,000 ppm at most), so the adc_bridge's one-step uncertainty in the sampling instant does not move a code, and no div edge needs to be resolved.

## Deck and cases

The reference, reset and register writes follow the loop bench: a reset release at 1.25 ns, reference edges at 1.5, 2.5, 3.5, 4.5, 5.5 and 9.5 ns that carry the writes of COARSE and FINE, then the closing edge at 13.5 ns with the write of CTRL to lock mode, and 250 MHz from there on. The phase is held until the closing edge, as in the settling run, so the loop closes on the preset codes with the wanted lead. The run dict keys kp and ki, where given, write KP and KI (raw register values) on the edges at 3.5 and 9.5 ns. The registers leave reset after the edge at 2.5 ns, so a write there would be lost. freq_count comes from the model and div_restart goes into it in every case, and in the preset cases the gate stays low and the count at 0. The run uses trap at a 10 ps maximum step with `rshunt=1e12`, which gives the state nodes their DC path, and `uic`.

The start-up case writes nothing but CTRL = 5 (lock mode with the start bit) at 13.5 ns, with RATIO left at its reset value of 20, so the logic runs its whole start-up sequence from reset. The phase runs from the start (closing = 0) with no preset lead. The case keeps no waveform. It reads the logic's trace (Loop logic notes, Co-simulation) and the codes, lead and count at the end from `meas` lines, and prints each stored Kp and Ki, Kp·G with G = N·fine_period/cell_delay from the fit, the time of each store and of the calibrated lock from the CTRL write, whether the logic calibrated and locked, cal_fail, and the CPU time (the shell's `times` for ngspice and the logic together, and ngspice's analysis time). It fails if fewer than six sets were stored or the loop is not locked at the end.

| case | start | cycles |
|---|---|---|
| settling | preset codes, div leading by the settling run's own start (60.62 ps at tt) or 60 ps | 100 |
| phase_step | preset codes, zero lead, the reference delayed 60 ps from the closing edge on | 100 |
| frequency_step | preset fine code plus 6 LSB, zero lead | 100 |
| frequency_step_5 | preset fine code plus 5 LSB, zero lead | 100 |
| long | as settling at 60 ps, for the CPU time of 2 us | 500 |
| start_up | reset, then CTRL = 13 (cold start with the dither, all six ratios, lock at N = 20) | 5,000 |
| hop | as start_up, then at each restart phase RATIO = 10 and RATIO = 20, the first at cycle 5,000 and each 750 cycles after the one before | 11,000 with four phases |

Each case prints its codes, the lock detector's decision, the lock and settling times and the frequency error over the last 16 cycles, with the loop bench's own measurements. It writes `CASE_edges.txt` with the lead at every rising reference edge from the closing edge on (columns cycle, time_ns, error_ps, positive when div is early, as `measure::edge_errors` gives it for a transistor waveform). `measure::normalised_rms_pct` compares two such sequences as the RMS of their difference over the RMS of the transistor sequence, and `measure::step_match_pct` does it over every cycle of the transistor run from the two files.

## Fit

`model::fit` takes the DCO decks of a bench at the corner: bands at fine 32, and fine 16 and 48 in one band or more (the loop bench's search holds bands 0, 32 and 128 at fine 32, the preset band's neighbours at fine 32, and the preset band at fine 16 and 48, and the model bench the band of every ratio at fine 16 and 48). The fine period is (T48 - T16)/32 in each band that has both, interpolated linearly between those bands and held beyond them, and a band's period at fine 32 is the mean of T16 and T48 where it was not measured. The table keeps the lowest and the highest band, the bands that the caller asks to keep, every other band with a fine step, then those nearest the preset, up to eight. G at ratio N takes the fine period of the band that serves N, the slowest whose frequency at fine 32 reaches N·250 MHz, as the logic's search keeps it (`model::serving_band`, `model::loop_gain`). The coarse plates' lag is given to the fit as an amplitude and a time constant, or left at 0. The TDC's dither step is the difference of the two thresholds that the sample decks read with tdc_dither low and high. The preset fine code is the one the loop bench wrote. The same fit made from the search decks left in the tt folder of b3c24bc agreed with the one from its log to 1e-5.

The TDC cell delay (the rising figure, which sets the LSB) and the threshold come from the sample decks that the loop bench runs at its corner (`tdc::find_threshold`, TDC notes, Results). The threshold is the lead of div at the pins at which the transistor TDC's code steps from 8 to 9, to about 0.5 ps.

Fitted to the loop bench of the clean-clone `.ci/run` of b3c24bc, where the threshold was still fitted to the codes of the transistor TDC in the settling run of that time (at ff, which had none, the middle of the phase sweep's bracket):

| | tt | ss | ff |
|---|---|---|---|
| bands in the table | 0, 30, 31, 32, 128 | 0, 4, 5, 6, 128 | 0, 73, 74, 75, 128 |
| preset band and fine code | 31, 45 | 5, 25 | 74, 43 |
| fine period | 0.0951 ps | 0.1287 ps | 0.0573 ps |
| model frequency at the preset | 4.998911 GHz | 4.997642 GHz | 5.000074 GHz |
| TDC cell delay | 10.03 ps | 14.54 ps | 7.35 ps |
| TDC threshold | 2.39 ps (8 of 100 codes not explained) | 5.36 ps (8 of 100) | 0.85 ps (sweep) |

At tt the threshold lies inside the sweep's bracket (-2.4 to +2.6 ps of lead). At ss it is 1.9 ps below the centred 7.3 ps that the sweep suggests. The codes not explained lie within 1.4 ps (tt) and 2.2 ps (ss) of a model threshold.

## Results

Runs: `tclsh benches/model.tcl RUN_FOLDER CORNER LOOP_FOLDER settling phase_step frequency_step` at each corner, with `long` added at tt, against the loop folders of that `.ci/run`. The settling run of that time held the transistor TDC and reference buffer, the RTL and a behavioural DCO that is a line in frequency, so the comparison checks the TDC model and the deck, not the DCO law. That deck has since given way to the model.

| figure | tt model | tt settling run | ss model | ss settling run | ff model |
|---|---|---|---|---|---|
| TDC codes after closing, first ten | 14 14 14 13 12 11 10 10 9 9 | 14 14 14 13 12 11 10 10 9 9 | 12 12 12 11 10 10 10 9 9 8 | 12 12 12 11 11 10 10 9 9 8 | 16 16 16 15 14 13 13 12 11 11 |
| lock detector asserted, after closing | 248.0 ns | 244.0 ns | 248.0 ns | 264.0 ns | 292.0 ns |
| first of the cycles that stay within one code of 8 | 124.0 ns | 120.0 ns | 124.0 ns | 140.0 ns | 168.0 ns |
| locked (measure::lock_decision) | 1 | 1 | 1 | 1 | 1 |
| frequency error, last 16 cycles | -9.86 ppm | +12.69 ppm | -27.74 ppm | +64.16 ppm | -20.21 ppm |
| edge error against the settling run, normalised RMS over 10 / 30 / 100 cycles | 0.4 / 4.1 / 10.9% | | 4.3 / 11.6 / 23.3% | | no settling run |

The leads at the first 11 edges agree within 0.3 ps at tt and 2.7 ps at ss. Later the sigma-delta sits near a TDC threshold, where a fraction of a picosecond decides a code, and the two runs then dither differently by a few picoseconds. That tail sets the figure over 100 cycles, and it also moves the lock time in steps of several cycles (at ss a start lead of 60.0 ps in place of 61.5 ps moved it from 248 to 272 ns). The frequency error over 16 cycles is the dither's own wander in both runs.

At ss the DCO law accounts for most of the difference. The settling run takes the fine step in MHz from the band where the search measured it (band 4) and applies it in the preset band 5, while the model scales it as f^2, so the two differ by 163 ppm at the preset. With the law made to agree with the settling run's line at the preset in frequency and slope (an option since removed with that deck), the figures over 10, 30 and 100 cycles were 0.2, 4.0 and 14.5% at ss and 0.3, 2.0 and 7.6% at tt (scratch runs, not kept). Which law is nearer the transistors at ss has not been checked. The bypass deck reads the transistor DCO at the preset, but at a tighter tolerance than the search, which moves the frequency by a few hundred ppm, so its reading does not decide it.

Step cases, div lead at its peak:

| case | tt | ss | ff |
|---|---|---|---|
| phase_step (reference 60 ps later) | +60.0 ps | +60.0 ps | +60.1 ps |
| frequency_step (fine code + 6 LSB) | -80.8 ps (8.1 LSB, code 0 for 6 cycles) | -118.9 ps (8.2 LSB) | -52.9 ps (7.2 LSB) |
| frequency_step_5 (fine code + 5 LSB) | -69.2 ps (6.9 LSB) | -99.1 ps (6.8 LSB) | -44.9 ps (6.1 LSB) |

A 6 LSB frequency step drives the TDC into saturation at tt and ss. A 5 LSB step peaks at 6 to 7 TDC LSB at every corner (scratch runs, not kept), so it suits the comparison with the transistors better. These cases ran on a TDC cell of 10.03 ps at tt. With the cell at 13.41 ps the loop bench's frequency-step run takes 7 LSB at tt and ss and 8 at ff (Closed loop notes, Frequency step).

## Start-up

Runs: `tclsh benches/model.tcl RUN_FOLDER CORNER LOOP_FOLDER start_up` at 5,000 cycles (20 µs), with the DCO law from a later clean-clone loop folder at tt (fine period 0.09506 ps, bands as in the Fit table within 1e-5) and from search lines whose fit reproduces the Fit table at ss and ff. The TDC cell delay and threshold were 10.17 and 2.71 ps at tt, and those of the Fit table at ss and ff. At every corner the logic stored all six gain sets with no cal_fail, went from Normalise at N = 20 straight to tracking, and stayed locked to the end of the run. The run is deterministic, so the case now stops at 4,000 cycles, 1.1 µs after the latest lock.

Stored gains, in register units (Kp with 12 and Ki with 16 fractional bits), with Kp·G where G = N·fine_period/cell_delay from the fit:

| N | nominal Kp / Ki | tt Kp / Ki | tt Kp·G | ss Kp / Ki | ss Kp·G | ff Kp / Ki | ff Kp·G |
|---|---|---|---|---|---|---|---|
| 10 | 5139 / 3100 | 5416 / 3267 | 0.124 | 5919 / 3570 | 0.128 | 6545 / 3948 | 0.124 |
| 12 | 4282 / 2583 | 4576 / 2760 | 0.125 | 4874 / 2940 | 0.126 | 5668 / 3419 | 0.129 |
| 14 | 3671 / 2214 | 4063 / 2450 | 0.130 | 4063 / 2450 | 0.123 | 4745 / 2862 | 0.126 |
| 16 | 3212 / 1937 | 3421 / 2063 | 0.125 | 3786 / 2283 | 0.131 | 4062 / 2450 | 0.124 |
| 18 | 2855 / 1722 | 3078 / 1856 | 0.126 | 3062 / 1846 | 0.119 | 3571 / 2154 | 0.122 |
| 20 | 2569 / 1550 | 2715 / 1638 | 0.124 | 2954 / 1782 | 0.128 | 3196 / 1928 | 0.122 |

Kp·G lies within 0.119 to 0.131 against the design value of 0.124, inside the 0.093 to 0.150 that the logic bench asks of its plant. The stored Kp is about 0.124 over the G that the pattern measured, so equal readings give equal sets at different corners (4063 at N = 14 at tt and ss, 4062 at N = 16 at ff), and the spread of Kp·G is the reading's own resolution.

Times from the CTRL write, in µs:

| | tt | ss | ff |
|---|---|---|---|
| set stored at N = 10, 12, 14, 16, 18, 20 | 2.43, 4.72, 7.16, 9.57, 11.88, 14.26 | 2.48, 4.88, 7.54, 9.84, 12.13, 14.72 | 2.46, 4.89, 7.32, 9.73, 11.96, 14.33 |
| calibrated lock (locked rises) | 14.38 | 14.85 | 14.46 |
| bands found by the searches at N = 10 .. 20 | 92, 72, 57, 46, 38, 31 | 41, 29, 20, 14, 9, 4 | 180, 145, 119, 100, 86, 74 |
| band / fine at the end | 31 / 44 | 5 / 24 | 74 / 43 |

The bands at N = 20 sit where the loop bench's search put the preset (31 at tt). At ss the search keeps band 4, the slowest at or above 5.0 GHz at fine 32, and the loop walks to band 5 (the preset band) during tracking.

The figures above are from the logic with a 9-bit bank, whose search had nine steps. With the 8-bit bank the search starts from band 128 and takes 8 steps (1.12 µs). The start-up was run again at tt only, at 4,000 cycles, with `tclsh benches/model.tcl RUN_FOLDER tt LOOP_FOLDER start_up`. No finished loop folder was at hand, so LOOP_FOLDER held a command.log written for the run: search lines that give the law of the dco.va defaults (bands 0, 30, 31, 32 and 128 at 8.623035, 5.108504, 5.029992, 4.952282 and 1.932868 GHz at fine 32, fine period 0.095079 ps, band 31 at fine 16 and 48), the preset 31/45, and the TDC cell delay and threshold of 10.17 and 2.71 ps. The searches found the same bands as before (92, 72, 57, 46, 38, 31), the logic stored all six sets with no cal_fail, went from Normalise at N = 20 straight to tracking and locked 13.54 µs after the CTRL write. That is 0.84 µs earlier than the 9-bit run, one step of 140 ns less in each of the six searches. It ended in band 31 at fine 45.

| N | Kp / Ki | Kp·G | stored at |
|---|---|---|---|
| 10 | 5447 / 3286 | 0.124 | 2.29 µs |
| 12 | 4721 / 2847 | 0.129 | 4.44 µs |
| 14 | 3980 / 2400 | 0.127 | 6.74 µs |
| 16 | 3437 / 2072 | 0.126 | 9.02 µs |
| 18 | 2974 / 1793 | 0.122 | 11.18 µs |
| 20 | 2708 / 1634 | 0.124 | 13.42 µs |

The ss and ff start-ups have not been run with the 8-bit bank.

## Model bench

The model bench runs `tclsh benches/loop.tcl model`, the loop script in a mode of its own. It measures the blocks at its corner through signoff's header and netlist, fits the model, runs the logic's start-up on it and prints the bandwidth and margin rows, and it stops before the loop bench's settling and transistor runs. The loop bench makes its own measurements again and keeps its search for N = 20 alone, since benches share no results.

The bench starts the TDC sample decks (`benches/tdc.tcl threshold`) and the jitter bench as children in folders of their own (`tdc_samples/`, `jitter/`), relays the jitter bench's figure lines and fails if it fails. With LOOP_SLOTS set, the bench and its children keep at most that many ngspice runs at once, each child counted at the two it runs side by side. Unset, every run starts as soon as it can.

### Fit at every ratio

Bands 0, 32 and 128 are read at fine 32 in the search's decks. For each N the first guess is the slowest band whose period, taken as linear between those anchors as `find_preset` takes it, still reaches N·250 MHz (`model::serving_guess`). Each guessed band is read at fine 16 and 48, and the law of the readings so far then places every ratio again (`model::serving_bands`, the band that the logic's search keeps). A band placed but not yet read is read in a further round, at most two of them. The readings all go to `model::fit`, whose table keeps band 0, the highest band and the six bands of the ratios.

The fine step of a band is read in the dco bench's deck (`dco::deck`), one deck a band, at fine 16 and then 48, each over 20 cycles from three plate time constants after the start and 0.8 ns after the step, at a 4 ps step and reltol 1e-4. Two of the search's 9 ns decks read the step from inside the drift that their ring preset leaves. In a first trial at tt the fine period read that way scattered from 0.066 to 0.111 ps over the six bands, where the law asks for a smooth rise, and a search deck stepped 16 to 48 at 13 ns read 0.165 ps in band 56.

Fit at tt, 25 C, from the run below:

| N | band | f at fine 32 | fine step | fine period | G |
|---|---|---|---|---|---|
| 10 | 91 | 2.506547 GHz | 0.6327 MHz | 0.10071 ps | 0.07511 |
| 12 | 71 | 3.007836 GHz | 0.9053 MHz | 0.10007 ps | 0.08956 |
| 14 | 56 | 3.531160 GHz | 1.2348 MHz | 0.09903 ps | 0.10340 |
| 16 | 45 | 4.039485 GHz | 1.5952 MHz | 0.09776 ps | 0.11665 |
| 18 | 37 | 4.502432 GHz | 1.9522 MHz | 0.09630 ps | 0.12927 |
| 20 | 29 | 5.070213 GHz | 2.4144 MHz | 0.09392 ps | 0.14009 |

The table's ends are band 0 at 8.34413 GHz and band 128 at 1.91231 GHz (fine 32, the search's reltol of 1e-3). The TDC cell delay was 13.41 ps, the step from 8 to 9 at 3.75 ps, and the sample clock shifts at dither codes 1 to 7 were 1.693, 3.317, 4.906, 6.590, 8.246, 9.810 and 11.521 ps. The first guesses were bands 90, 70, 56, 45, 36 and 29, so bands 91, 71 and 37 took a second round. The period bends upward with the band, so a guess along the anchors tends to fall one band short, and at -20 and 105 C five and four of the six ratios took the second round.

### Coarse plates' lag

The dco bench's coarse step case (`dco::coarse_step`, `dco::plate_fit`) runs at the carry with the most bits switched among the six bands, at that bench's 4 ps step and reltol 1e-3. At tt that is band 64 to 63, which turns off the cell of weight 64 and turns on the six below it. The carry left the ring 11.918 MHz fast, decaying with 2.973 ns (rms 0.031 MHz over five windows).

A cell that turns on pulls its plate down at once, so the lag belongs to the weight that turned off. `model::plate_lag` therefore takes the fitted amplitude as a fraction of that weight's band steps in period (the law's band period at the carry, 3.29 ps a band at about 3.27 GHz). At tt lag_amplitude is 0.00531 and lag_tau 2.973 ns. The law applies the amplitude to the net band step, so it holds for a step that only turns cells off, such as the COARSE write from the reset band, and reads low by the weight for a carry. The same lag serves the fits at both temperature ends, since the plate's resistor and capacitor do not move with temperature.

### Bandwidth and margin

The logic's start-up on the fitted model (5,000 cycles, as in the loop bench) stores a gain set at every ratio. Each set is taken with G of the fit at the band that serves its ratio (`model::loop_gain`), never with the normalisation's own reading, and with the TDC's mean quantiser gain in lock at the corner's random time error and the dither on (`tdc::in_lock_gain`, 0.304 ps at tt). The rows take the smallest and largest bandwidth and the smallest margin over N = 10 to 20. The linear figure beside each takes a quantiser gain of one.

| N | KP / KI | Kp·G | in-lock gain | bandwidth | margin |
|---|---|---|---|---|---|
| 10 | 6704 / 4044 | 0.1229 | 0.9242 | 7.320 MHz (7.950 linear) | 62.62 deg (62.97) |
| 12 | 5469 / 3299 | 0.1196 | 0.9278 | 7.142 MHz (7.721) | 62.49 deg (62.86) |
| 14 | 4733 / 2855 | 0.1195 | 0.9258 | 7.122 MHz (7.713) | 62.47 deg (62.86) |
| 16 | 4414 / 2661 | 0.1257 | 0.9129 | 7.396 MHz (8.143) | 62.68 deg (63.05) |
| 18 | 4009 / 2418 | 0.1265 | 0.9274 | 7.569 MHz (8.201) | 62.78 deg (63.07) |
| 20 | 3527 / 2128 | 0.1206 | 0.9199 | 7.146 MHz (7.794) | 62.49 deg (62.89) |

At tt bw_min_mhz is 7.122 against 6.0, bw_max_mhz 7.569 against 10.0 and pm_min_deg 62.47 against 55 (linear 7.713, 8.201 and 62.86). At ss (`LOOP_SLOTS=3 signoff sim signoff/dhara.toml model --corner ss --out /work/runs/m1_ss2` at 0610ffe, 38.7 minutes of CPU and 24 of wall time) they are 7.354, 7.819 and 62.65 (linear 7.816, 8.397 and 62.91), with bands 42, 30, 21, 14, 8 and 3 for N = 10 to 20, 3.2161 MHz a fine step at N = 20, lag_amplitude 0.0058 and lag_tau 4.078 ns. The rows are met at tt and ss. ff has not been run.

### Temperature cross

The fine-step decks of the six ratio bands and the TDC sample decks also run at -20 and 105 C, each from a copy of signoff's header with its own .temp (folders `cold/`, `hot/`, `tdc_samples_cold/`, `tdc_samples_hot/`). An end at the corner's own temperature (105 C at ss, -20 C at ff) is the corner's run. The logic's start-up runs on the model fitted at each end, and the gains stored at one end are taken with G and the TDC of the other, both ways. These figures are printed and gate nothing.

| figure | cold gains, hot G | hot gains, cold G | worst of both |
|---|---|---|---|
| smallest bandwidth | 7.248 MHz (7.637 linear) | 6.946 MHz (7.797) | 6.946 MHz (bw_cross_min_mhz) |
| largest bandwidth | 7.938 MHz (8.409) | 7.445 MHz (8.413) | 7.938 MHz (bw_cross_max_mhz) |
| smallest margin | 62.58 deg (62.82) | 62.33 deg (62.90) | 62.33 deg (pm_cross_min_deg) |

Both ways stay inside 6 to 10 MHz and above 55 degrees at tt. At ss, where 105 C is the corner's own run, the worst of both ways is 6.617 to 8.444 MHz and 62.01 degrees (linear 6.996 to 9.421 MHz and 62.37 degrees), also inside. G hardly moves with temperature, because the TDC cell slows with the ring. At N = 20 the fine period grows by 10% from -20 to 105 C (0.0896 to 0.0986 ps, 2.29 to 2.52 MHz a step at 5.06 GHz), while the cell delay grows by 13% (12.74 to 14.36 ps), so G is 0.1407 cold and 0.1373 hot. The 28% that the dco bench's top band shows at 5.0 GHz is not seen at fine 16 and 48 of the serving band. The cross moves the bandwidth mostly through the quantiser gain, which is 0.89 to 0.90 with the cold TDC and 0.95 with the hot one.

### Every corner in CI

The clean-clone `.ci/run` of 9d53446 ran the model bench at every corner, with the hop of the next section (the bench's rows are all met there). Its fit, from the bench's own decks at each corner:

| | tt | ss | ff |
|---|---|---|---|
| bands serving N = 10, 12 ... 20 | 91 71 56 45 37 29 | 42 30 21 14 8 3 | 177 142 117 99 84 72 |
| fine step in them (MHz) | 0.6326 0.9052 1.2351 1.5952 1.9522 2.4144 | 1.0901 1.5285 2.0022 2.4661 2.8970 3.2161 | 0.3614 0.5274 0.7119 0.9190 1.1668 1.4355 |
| band for N = 20 at fine 32 | 5.070213 GHz | 5.038830 GHz | 5.027299 GHz |
| TDC cell delay, step from 8 to 9 | 13.41, 3.75 ps | 19.39, 6.74 ps | 9.78, 2.13 ps |
| lag_amplitude, lag_tau | 0.0053, 2.973 ns | 0.0058, 4.078 ns | 0.0064, 1.970 ns |
| divider's fixed restart delay | 70.6 ps | 93.7 ps | 56.4 ps |
| bw_min_mhz, bw_max_mhz, pm_min_deg | 6.794, 7.491, 62.20 | 7.062, 7.670, 62.43 | 7.368, 8.310, 62.66 |
| the same, linear | 7.361, 8.116, 62.66 | 7.530, 8.259, 62.76 | 7.819, 8.919, 62.91 |
| cross, worst of both ways | 7.035 to 8.109 MHz, 62.41 deg | 6.617 to 8.444 MHz, 62.01 deg | 6.930 to 9.337 MHz, 62.32 deg |
| hop_settle_us | 0.384 | 0.320 | 0.352 |
| CPU of the hop run, and of 2 us of hops | 229 s, 10.8 s | 226 s, 11.5 s | 225 s, 12.6 s |
| jitter_rms_ps | 1.2166 | 1.7032 | 0.8309 |
| CPU of the bench (model_cpu_min) | 52.4 min | 41.2 min | 43.4 min |

The bench ran without LOOP_SLOTS beside every other bench of the sign-off, and at the loop bench's priority (it now yields at nice 10, as the other benches do).

### Run and CPU

The first ss run stopped at -20 C, where the fine-step deck of band 51 found no operating point from its nodeset either, and `dco::run_all` then took the failure for a time step too small. A deck now runs once more with vntol at 10 µV after its nodeset, as the loop bench's search does, and band 51 then converged.


Run: `LOOP_SLOTS=3 signoff sim signoff/dhara.toml model --corner tt --out /work/runs/m1_tt` at c6f0a2e, beside other work on 8 cores. It took 23 minutes of wall time. CPU from the run folders' records (the shell's `times` of each ngspice run, and the jitter bench's own sum):

| part | runs | CPU |
|---|---|---|
| search at 25 C | 3 anchors, 9 fine-step decks | 287 s |
| coarse plates' lag | 2 decks | 43 s |
| search at -20 C and 105 C | 3 anchors and 11 and 10 fine-step decks, one deck at -20 C run again from its nodeset | 375 s, 311 s |
| TDC sample decks at 25, -20 and 105 C | 3 decks each | 235 s, 218 s, 258 s |
| start-up on the model at 25, -20 and 105 C | one each | 275 s, 280 s, 276 s |
| jitter bench | ISF and 16 noise points | 314 s |
| whole bench | | 47.9 minutes |

The bench runs about twice the 25 minutes planned at tt, where both temperature ends are runs of their own. At ss and ff one end is the corner's run, which leaves about 33 minutes. The quantiser-gain runs of the in-lock gain (18 of them, about 4.5 s each on one numpy thread) are not in the sum. The start-ups and the TDC sample decks are three quarters of the CPU and have not been shortened.

## Against the transistors

The loop bench compares the model with its transistor run (row model_phase_step). That run is the loop's response to a phase step: it closes on the held preset with div leading by about 40 ps and runs 10 cycles. The model runs the same start (`model_step` in the loop bench) with the same codes and gains, its law moved in the preset band to the DCO frequency that the transistor run read in bypass (`model::match_frequency`), and its lead at closing set to the transistor run's first error.

The first two edges agree by construction, because the closing edge's lead is copied and the first correction reaches the ring after the next edge. They hold about 43% of the reference power, so an RMS over every edge read a model with G 25% high at 13 to 17% (review item DR38). `phase_step_error_pct` (`measure::phase_step_rms_pct`) therefore leaves both edges out of the difference and out of the power. The figure over every edge is still printed, as `phase_step_all_edges_pct`.

The loop bench compares the model with its frequency-step run in the same way (row model_frequency_step, Closed loop notes, Frequency step). That run closes with div on the reference and the fine code 7 LSB above the preset (8 at ff), and runs 20 cycles. The model takes the same preset, offset, gains and lead, with its law moved so that it gives the run's bypass frequency at the offset code. The same two edges match by construction, so `freq_step_error_pct` leaves them out with `measure::phase_step_rms_pct`, and `freq_step_all_edges_pct` is taken over every edge.

At tt the frequency-step run read 18.3% against the model, and the same over every edge, in `signoff sim signoff/dhara.toml loop --corner tt --out /work/runs/fs_tt` on b5404b0 (Closed loop notes, Frequency step). The phase step of that run read 19.8% (14.0% over every edge). The ss and ff runs stopped in the start-up on the model, before either transistor run closed.

The fit used to take the guessed band's fine period even where the search kept another band (DR40), 4.2% low at ff in the clean-clone run of 3f8cf76 (1.3801 against 1.4409 MHz in band 73). The kept band's two readings now go into the fit like the guess's, and the loop bench stops if the model's fine step in the kept band is more than 0.1% from the measured one. The unit test fit-5d fits a kept band that steps 4% more than the guess.

### Sensitivity

`make model-sensitivity` runs the model's phase step and frequency step again against the transistor runs that a signoff run's loop folders hold, once as fitted and once with each deliberate model bug in tests/model/bugs applied to a copy of scripts/model.tcl. The bugs scale the matched fine period (and with it G) by 0.8, 1.25 and 2, or write twice the KP they are given. Each run takes about a second of CPU, and three run at a time. The table below is from the loop folders of the clean-clone `.ci/run` of a34f2e8, whose transistor runs passed their checks at every corner. Figures are the normalised RMS difference leaving out the two matched edges, with the figure over every edge in brackets. The limit is 20%.

| model | tt | ss | ff |
|---|---|---|---|
| as fitted | 11.7% (8.7%) | 10.3% (7.6%) | 13.2% (8.9%) |
| G × 0.8 | 26.4% (19.6%) | 35.6% (26.4%) | 38.9% (26.4%) |
| G × 1.25 | 20.8% (15.4%) | 13.3% (9.8%) | 5.9% (4.0%) |
| G × 2 | 65.0% (48.3%) | 62.8% (46.6%) | 76.3% (51.8%) |
| KP × 2 | 56.9% (42.3%) | 57.5% (42.6%) | 64.8% (44.0%) |

The as-fitted rows differ from the loop bench's own figures (11.6%, 10.4% and 12.9%) by at most 0.3 points, because the lead is read back from the log's 0.1 ps print. On the loop folders of the clean-clone run of 3f8cf76, before the fit took the kept band's step, the same five models read 6.8, 3.7 and 15.9% as fitted, 22.0 to 40.7% with G × 0.8, 29.1, 18.4 and 8.1% with G × 1.25, and 55 to 80% with G × 2 and KP × 2.

- Leaving out the matched edges raises every figure by about a third. G 20% low fails at every corner, and G × 2 and KP × 2 fail by three times the limit.
- G 25% high passes at ss and ff, and at ff it reads better than the fit (5.9 against 13.2%). Over the last five edges the transistor run's trend is steeper than the model's by 1.0 ps a cycle at tt (-4.40 against -3.42), 0.15 at ss and 0.28 at ff, so the transistor loop's gain is likely above the model's. The cause is not known yet. The TDC's gain near its threshold is one candidate, since the model's TDC and the transistor TDC need not share it.
- Ten cycles after a phase step cannot tell G to better than about 25%. The frequency step is judged apart from the lock tests over 20 cycles (DR49), and the runner prints its figure for the same five models beside the phase step.

The runner stops on a loop folder without a passing frequency-step run, so it no longer reads the folders of a34f2e8. The only loop folder with one so far is the tt folder of `signoff sim signoff/dhara.toml loop --corner tt --out /work/runs/fs_tt` on b5404b0. On it, `tclsh scripts/model_sensitivity.tcl WORK /work/runs/fs_tt/spec/loop/tt` on 40d1108 gave:

| model | phase step | frequency step |
|---|---|---|
| as fitted | 19.6% (13.9%) | 18.3% (18.3%) |
| G × 0.8 | 46.2% (32.6%) | 6.9% (6.9%) |
| G × 1.25 | 13.7% (9.7%) | 29.2% (29.2%) |
| G × 2 | 72.9% (51.5%) | 50.3% (50.3%) |
| KP × 2 | 61.3% (43.3%) | 48.0% (48.0%) |

- The two steps pull G opposite ways. The phase step is matched best by G × 1.25 and the frequency step by G × 0.8, which suggests that at tt the transistor loop has more gain than the model near the TDC threshold and less far from it. The codes of the frequency-step run point the same way (Closed loop notes, Frequency step).
- The frequency step reads the same with and without its two matched edges, since they carry almost none of its power (-1.3 and -15.2 ps against a peak of -110.4 ps).
- G × 2 and KP × 2 fail both steps by more than twice the limit. G 20% low passes the frequency step and fails the phase step, and G 25% high does the reverse, so only the pair of figures catches those two bugs.
- The as-fitted phase step reads 19.6% against the bench's 19.8%, because the lead is read back from the log's 0.1 ps print.

## CPU time

The 20 µs start-up runs cost 366.8 s (tt), 365.6 s (ss) and 347.5 s (ff) of CPU by the shell's `times` for ngspice and the logic together, and ngspice reported 376.8, 376.2 and 357.2 s of analysis time. About 18 s of CPU goes to each simulated microsecond, so the cold start itself (14.4 to 14.9 µs to lock) costs some 265 to 275 s. The time goes to the number of time points. At the 10 ps maximum step a microsecond takes at least 100,000 steps, the step never grows beyond it, and each step costs about 180 µs of CPU in the models, the bridges, the XSPICE flops and the logic. The length of the reference source is not the cause: the first 1.6 µs cost 24.2 s with the 5,000-cycle pwl and 26.8 s with one cycle repeated (scratch runs, not kept, on a machine shared with other ngspice runs, which also slows every figure here).

The seeded search (Loop logic notes) measures a count slope for each ratio in the start-up, which adds about 0.28 µs a ratio. In the clean-clone `.ci/run` of 70122e2 the loop bench's start-up at tt had reached normalisation at N = 20 (15.69 µs) but stored no set for it within 4,000 cycles, and the bench stopped at every corner. The start-up now runs 5,000 cycles, and the hop case writes its first ratio there (Hop). At the earlier 4,000 cycles (16 µs) the tt run cost 239.0 s of CPU (252.3 s of analysis time) and the ss run 239.7 s (245.9 s). Both stored the same six sets and locked at the same time as their 20 µs runs (14.38 and 14.85 µs).

The 8-bit run at tt cost 200.3 s of CPU (149.6 s user and 50.7 s system) by the shell's `times`, with 204.7 s of analysis time, on a machine loaded to about 11 on its 8 cores.

The long case simulates 2,013.7 ns (500 cycles after closing) at tt. The shell's `times` gave 20.8 s of user and 6.0 s of system CPU for ngspice and the logic together (26.7 s), and ngspice reported 24.6 s of analysis time, against the 2 minutes allowed for a 2 us hop. A 100-cycle case takes 4 to 7 s. At a 50 ps maximum step the long case took 8.3 s of analysis time (a scratch run, not kept). Its codes matched the 10 ps run for 425 cycles, and after one code near a threshold went the other way, the leads differed by at most 1.8 ps. The cases stay at 10 ps, the settling run's step.

## Hop

The hop case runs the logic's start-up from reset as the start_up case does, then on the same run a hop from 5.0 to 2.5 GHz and one back at each of four restart phases. The first RATIO write (10) comes 5,000 cycles after the CTRL write, and each later write 750 cycles (3 µs) after the one before, so the run holds 11,000 cycles. The procs are in `scripts/hop.tcl`. `hop::plan` places the writes and phases, `hop::run` gives the run to `model::deck`, and `hop::settle_run`, `hop::locks` and `hop::report` judge it.

div_counter's first div edge after a restart comes a fixed delay d and a wait q of 0 to 1 f/2 period after the reference edge (Divider notes, Restart). We read d from the divider bench's restart deck at the same corner (`hop::restart_delay`): from the reference edge that ends each pulse to restart at vdd/2, plus edge M of half to the first div edge. The three restarts of the deck must agree within 5 ps and lie within the bench's 0 to 150 ps. d goes into the model as restart_delay. q depends on where the free-running DCO stands when the pulse ends, so the run sweeps it. The restart_offset input steps to 0, 0.25, 0.5 and 0.75 of an f/2 period 10 cycles before the first write of each pair, and one start-up serves all eight hops.

The table keeps the DCO's freq output on a 0.1 ns grid from 10 cycles before the first write, fine enough for the code steps of every cycle in lock. Each hop is judged on the mean frequency over windows of four reference cycles from its write. It settles at the end of the last window outside ±500 ppm of N × 250 MHz (N the ratio written), and the hop time runs from the write to that point. The slowest hop is printed as `hop_settle_us`, the figure of rows hop_settle and hop_settle_stretch. The run fails if:

- a hop never leaves the limit, or fewer than 128 cycles inside it follow its settling point before the next write
- the table has no freq column
- the start-up has not stored six gain sets and locked before the first write
- a hop does not lock before the next write

The phase node is not used for the mean, because m takes the new ratio a cycle after the write and the restart pulls the divided phase, and neither moves the DCO. tests/hop.test checks the settling point on a known pair of hops (windows of 2 or 8 cycles, a limit of 1000 ppm and the start of the last window each give another answer), the slowest in either order, and each failure above.

The run pauses at the first write to print ngspice's analysis time. The shell's CPU of the run is split between the start-up and the hops in the ratio of the two analysis times (`hop::cpu`), and `hop_cpu_s_2us` is the share of 2 µs of hops.

### Results at tt

Runs: `MODEL_DIVIDER=DIVIDER_FOLDER MODEL_MAX_STEP=STEP tclsh benches/model.tcl RUN_FOLDER tt LOOP_FOLDER hop` at cfe9c57, with STEP 10p, 25p and 50p, three at a time on a machine loaded to about 13 on 8 cores. LOOP_FOLDER was the tt folder of a signoff sim of the loop bench on e426ede. The model takes only its search and TDC sample lines, as printed (fine period 9.30761e-14 s, cell delay 13.41 ps, threshold 3.75 ps, preset band 30 at fine 30, no plate lag). DIVIDER_FOLDER came from `DIVIDER_DECKS=restart DIVIDER_SLOTS=1 signoff sim signoff/dhara.toml divider --corner tt --out build/signoff/divider_restart_tt` at e426ede (modulus_errors = 0, 69 s of CPU). It read d = 70.6 ps at all three restarts, 16.3 ps to restart at vdd/2 and 54.3 ps from half to div, where the Divider notes give 61 ps from the sign-off runs of 777016e.

Hop times in µs, to 2.5 GHz / to 5.0 GHz:

| restart phase (of an f/2 period) | 10 ps | 25 ps | 50 ps |
|---|---|---|---|
| 0 | 0.192 / 0.192 | 0.192 / 0.192 | 0.192 / 0.192 |
| 0.25 | 0.240 / 0.208 | 0.240 / 0.208 | 0.272 / 0.208 |
| 0.5 | 0.352 / 0.208 | 0.352 / 0.208 | 0.304 / 0.208 |
| 0.75 | 0.336 / 0.224 | 0.336 / 0.224 | 0.320 / 0.224 |
| hop_settle_us | 0.352 | 0.352 | 0.320 |

Every hop kept its seed after one count window, restarted the divider 0.14 µs after its write and locked 0.33 to 0.57 µs after it. The restart lag sets the hop time. In the slowest hop (phase 0.5 to 2.5 GHz, 10 ps) the windows read -81 ppm from the second window on, then leave the limit 176 ns after the write, as the loop pulls in about 470 ps of div lag (up to +7,900 ppm), and are back inside at 352 ns. All hops are well inside the 2 µs of hop_settle and the 1 µs of the stretch row.

The start-up stored its sets 2.748, 5.540, 8.244, 10.952, 14.032 and 17.208 µs after the CTRL write and locked at 17.336 µs, the same at every step. Stored gains (Kp / Ki, register units):

| N | 10 ps | 25 ps | 50 ps | the loop bench's start-up |
|---|---|---|---|---|
| 10 | 7033 / 4242 | 7033 / 4242 | 7156 / 4316 | 7284 / 4394 |
| 12 | 6103 / 3681 | 6103 / 3681 | 6103 / 3681 | 6521 / 3933 |
| 14 | 5228 / 3153 | 5228 / 3153 | 5228 / 3153 | 5299 / 3196 |
| 16 | 4599 / 2773 | 4599 / 2773 | 4599 / 2773 | 4346 / 2621 |
| 18 | 4144 / 2499 | 4144 / 2499 | 4144 / 2499 | 3968 / 2393 |
| 20 | 3701 / 2233 | 3651 / 2203 | 3554 / 2144 | 3749 / 2262 |

Kp·G at 10 ps lies within 0.119 to 0.126. The loop bench's start-up ran at 10 ps on its unrounded fit (fine period 9.30766e-14 s, cell delay 13.4085 ps, threshold 3.755 ps) and stored sets up to 6.8% away (N = 12), so a reading moves by several percent with the least change of the plant.

| step | CPU (shell) | analysis time at the first write / at the end | 2 µs of hops | wall time |
|---|---|---|---|---|
| 10 ps | 585.8 s | 303.3 / 673.2 s | 26.8 s | 674 s |
| 25 ps | 258.4 s | 156.4 / 325.2 s | 11.2 s | 325 s |
| 50 ps | 165.2 s | 98.2 / 215.1 s | 7.5 s | 215 s |

At 25 ps the hop times equal those at 10 ps, and the sets too but at N = 20 (3651 against 3701, 1.4%, well within the spread above), for 44% of the CPU. At 50 ps three hop times move by one to three windows (16 to 48 ns) and the sets at N = 10 and 20 by 1.7 and 4.0%. A bench can therefore run the hop at 25 ps. Every step keeps a 2 µs hop far below 2 minutes of CPU.

The ss and ff hops have not been run, and the coarse plates' lag is not in the fit. Before the seeded search, with the full search of 1.12 µs and a restart lag typed in (61 ps and 0, 0.5 and 0.9 of an f/2 period), hops by hand at 2816293 settled in 1.18 to 1.39 µs at tt.

## Not built yet

- The divider's and the reference buffer's delays in lock are not fitted into the model. A fixed delay shifts the lock point and does not change the loop. The hop takes the divider's fixed restart delay from the divider bench's restart deck (Hop).
- The model has no ring enable, no supply and no noise. The restart is a pull on the phase to the stated lag. The fine and coarse steps are uniform within a band, so the measured step memory (4.3% of a fine step one cycle after a thermometer element switches off at tt) and the binary transition errors are not modelled. The model bench fits the plate lag at one carry, and the loop bench's runs keep a lag of 0.

## As the settling run

After its DCO search, the loop bench runs the TDC sample decks, fits the model from its own search with `model::fit`, and runs the settling case with `model::deck` and `model::start` in a folder of its own (`settling/`). The model closes on the preset codes at 13.5 ns with div leading by 60 ps and runs 100 reference cycles. The loop bench's figures (codes, lock decision, lock and settling times, frequency error) are read from it as from any loop deck, and the README marks them as model figures. The settling deck of the transistor TDC and behavioural DCO that it replaced cost 2,221 to 3,177 s of CPU a corner in the last clean-clone runs and stopped at ff. The model run takes 14 to 18 s, and the sample decks about 10 minutes of wall time beside the transistor run.
