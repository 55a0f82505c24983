# Loop model

The loop model is an ngspice deck with no transistors. A Verilog-A DCO with the divider inside it, a Verilog-A quantiser with XSPICE flops for the TDC, and the RTL through d_cosim close the loop at ratio N. The logic sees exactly the ports of the transistor decks (spice/logic_cosim.sp and the d_cosim wrapper), so a new RTL drops in unchanged. Both Verilog-A files are compiled by OpenVAF into `build/model/` by `make model`, which `make all` runs. The deck is written by the procs in `scripts/model.tcl`. The loop bench runs it as its settling run at every corner (As the settling run), and `benches/model.tcl` runs the other cases by hand.

    make all
    tclsh benches/model.tcl FOLDER CORNER LOOP_FOLDER CASE...

LOOP_FOLDER is the sign-off folder of a loop bench run at CORNER. The model takes the DCO search lines, the preset codes and the TDC figures (`tdc_cell_delay_ps`, `tdc_threshold_ps`) from its `command.log`. Two environment variables change a run: MODEL_MAX_STEP (10p unless set) and MODEL_TDC_THRESHOLD (in s, in place of the loop bench's threshold).

`make model-test`, which `make test` runs, checks the compiled models in one ngspice run against the Tcl law that the fit and the deck use: the DCO frequency from the phase drift at two fine codes and at N = 20 and 10 (within 1 ppm), the div edges at f/N from their crossings (within 100 ppm), the lead of a held phase (within 0.01 ps), and the TDC code at leads of 0, 2.5, -100 and 100 ps.

## DCO and divider

`model/dco.va` (module dhara_dco) takes the code lines as voltages. The codes are linear in the line voltages, so the 20 ps edges of the logic's output bridges give smooth steps and no event is needed:

    c = sum_i 2^i V(coarse_i) / vdd
    k = (8 sum_j V(fine_therm_j) + 4 V(fine_bin_2) + 2 V(fine_bin_1) + V(fine_bin_0)) / vdd
    N = 2 sum_i 2^i V(m_i) / vdd                      (or the ratio parameter)
    T32(c) = piecewise linear through (band_n, 1/freq_n), n = 1..5
    f = 1 / (T32(c) + (k - 32) fine_period)

The period is linear in the fine code because 1/f is close to linear in the bank capacitance, so one fine step is df = -f^2 fine_period and grows as f^2. OpenVAF takes no array parameters, so the band table is five scalar pairs, extrapolated beyond its end bands.

The divider is a phase division. The node `phase` integrates the divided clock's phase less the reference's, in cycles, so it stays small against the relative tolerance over a long run:

    d(phase)/dt = f/N - f_ref          (0 before the closing time)
    psi = phase + phase_start
    div = vdd/2 (1 + tanh(100 sin(2 pi (f_ref (t - ref_edge) + psi))))
    clk = vdd/2 (1 + tanh(100 sin(2 pi N (f_ref (t - ref_edge) + psi))))
    lead = wrap(psi + f_ref ref_delay) N / f,   wrap(x) = x - floor(x + 1/2)

A change of N changes the rate and not the phase, as a counter that loads its modulus at the terminal count would. `clk` is for plots only: no capacitor loads it, so it sets no time step. `lead` is the time by which the div edge leads the reference edge, in ps, and it is the model's div edge-time error. ref_delay delays the reference grid, which is how a reference phase step reaches the model.

| port | direction | meaning |
|---|---|---|
| coarse_0 .. coarse_8, fine_therm_0 .. fine_therm_6, fine_bin_0 .. fine_bin_2 | in | code lines from the logic |
| m_0 .. m_3 | in | divider modulus M = N/2 from the logic |
| ref_delay | in | delay of the reference edges, in ps (1 V = 1 ps) |
| phase | state | divided phase less the reference's, in cycles, left open and started at 0 V under uic |
| div, clk | out | divided clock and DCO clock |
| lead | out | lead of div on the reference, in ps |
| vdd, vss | supply | output levels only |

| parameter | meaning |
|---|---|
| band_1 .. band_5, freq_1 .. freq_5 | band table at fine 32, bands ascending |
| fine_period | period added by one fine LSB (s) |
| f_ref, ref_edge | reference frequency and the time of one of its rising edges at half the supply |
| phase_start, closing | start phase (div cycles ahead of the reference) and the time before which the phase is held |
| ratio | N, or 0 to take it from the m inputs |

## TDC

`model/tdc.va` (module dhara_tdc) turns the lead into the 16 tap levels at the sampling instant. Tap k is high when the lead exceeds threshold + (k - 8)·cell_delay, with a tanh edge 0.1 ps wide, so the code is

    code = min(16, max(0, 8 + ceil((lead - threshold) / cell_delay)))

Zero lead reads 8 for any threshold from 0 to one cell, and the code saturates at 0 and 16. XSPICE flops then do what the transistor TDC does: an adc_bridge at half the supply, a d_dff per tap on the rising ref_clk edge, a d_dff per tap on the falling edge (through a d_inverter), and a dac_bridge with 20 ps edges to tdc_code. Every XSPICE delay is 1 ps. In these cases the lead moves by less than 0.05 ps in a 10 ps step (4,000 ppm at most), so the adc_bridge's one-step uncertainty in the sampling instant does not move a code, and no div edge needs to be resolved.

## Deck and cases

The reference, reset and register writes follow the loop bench: a reset release at 1.25 ns, reference edges at 1.5, 2.5, 3.5, 4.5, 5.5 and 9.5 ns that carry the writes of COARSE and FINE, then the closing edge at 13.5 ns with the write of CTRL to lock mode, and 250 MHz from there on. The phase is held until the closing edge, as in the settling run, so the loop closes on the preset codes with the wanted lead. freq_count is tied low. The run uses trap at a 10 ps maximum step with `rshunt=1e12`, which gives the phase node its DC path, and `uic`.

| case | start | cycles |
|---|---|---|
| settling | preset codes, div leading by the settling run's own start (60.62 ps at tt) or 60 ps | 100 |
| phase_step | preset codes, zero lead, the reference delayed 60 ps from the closing edge on | 100 |
| frequency_step | preset fine code plus 6 LSB, zero lead | 100 |
| frequency_step_5 | preset fine code plus 5 LSB, zero lead | 100 |
| long | as settling at 60 ps, for the CPU time of 2 us | 500 |

Each case prints its codes, the lock detector's decision, the lock and settling times and the frequency error over the last 16 cycles, with the loop bench's own measurements. It writes `CASE_edges.txt` with the lead at every rising reference edge from the closing edge on (columns cycle, time_ns, error_ps, positive when div is early, as `measure::edge_errors` gives it for a transistor waveform). `measure::normalised_rms_pct` compares two such sequences as the RMS of their difference over the RMS of the transistor sequence, and `measure::step_match_pct` does it over every cycle of the transistor run from the two files.

## Fit

`model::fit` takes the DCO search of the loop bench at the corner (bands 0, 32 and 128 at fine 32, the preset band's neighbours at fine 32, and one band at fine 16 and 48). The fine period is (T48 - T16)/32 in that band, and the band's period at fine 32 is the mean of T16 and T48 where the search did not measure it. The table keeps the lowest and the highest band and the three nearest the preset. The preset fine code is the one the loop bench wrote. The same fit made from the search decks left in the tt folder of b3c24bc agreed with the one from its log to 1e-5.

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

A 6 LSB frequency step drives the TDC into saturation at tt and ss. A 5 LSB step peaks at 6 to 7 TDC LSB at every corner (scratch runs, not kept), so it suits the comparison with the transistors better.

## CPU time

The long case simulates 2,013.7 ns (500 cycles after closing) at tt. The shell's `times` gave 20.8 s of user and 6.0 s of system CPU for ngspice and the logic together (26.7 s), and ngspice reported 24.6 s of analysis time, against the 2 minutes allowed for a 2 us hop. A 100-cycle case takes 4 to 7 s. At a 50 ps maximum step the long case took 8.3 s of analysis time (a scratch run, not kept). Its codes matched the 10 ps run for 425 cycles, and after one code near a threshold went the other way, the leads differed by at most 1.8 ps. The cases stay at 10 ps, the settling run's step.

## Not built yet

- No row reads the model apart from the loop bench's settling figures.
- The transistor runs of the phase and frequency steps, and the comparison rows model_phase_step and model_frequency_step, are not built. The model side writes its edge errors, and `measure::step_match_pct` compares them with a transistor table in the same format.
- The divider's and the reference buffer's delays are not in the model. A fixed delay shifts the lock point and does not change the loop.
- The model has no ring enable, no supply, no noise, no band search (freq_count is tied low) and no hop. The fine and coarse steps are uniform within a band, so the measured step memory (4.3% of a fine step one cycle after a thermometer element switches off at tt) and the binary transition errors are not modelled.
- Bandwidth, phase margin, jitter and the hop time are not read from the model yet.

## As the settling run

After its DCO search, the loop bench runs the TDC sample decks, fits the model from its own search with `model::fit`, and runs the settling case with `model::deck` and `model::start` in a folder of its own (`settling/`). The model closes on the preset codes at 13.5 ns with div leading by 60 ps and runs 100 reference cycles. The loop bench's figures (codes, lock decision, lock and settling times, frequency error) are read from it as from any loop deck, and the README marks them as model figures. The settling deck of the transistor TDC and behavioural DCO that it replaced cost 2,221 to 3,177 s of CPU a corner in the last clean-clone runs and stopped at ff. The model run takes 14 to 18 s, and the sample decks about 10 minutes of wall time beside the transistor run.
