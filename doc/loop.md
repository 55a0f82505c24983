# Closed loop on transistors

The loop bench (`benches/loop.tcl`, bench `loop`) closes the PLL at N = 20 (5.0 GHz) at the corner that signoff gives it. The whole deck runs at about 25 s of CPU a simulated ns, so a lock from a 60 ps error would take hours, and the bench takes the specification's two-run form. It runs in three steps.

1. **DCO search.** The DCO with its code drivers, dco_buffer and clk_gate (closed, as a load) runs on the stated supply network with its codes from sources through 1 kOhm, and with its fine elements merged (DCO notes, Merged fine elements). One deck a setting, run side by side, each 10 ns long and read over 5 to 10 ns. Bands 0, 32 and 128 at fine 32 give a piecewise-linear guess of the band from 1/f, at a relative tolerance of 1e-3. The second round, at the configuration's 1e-4 like the transistor run, measures the guess at fine 16 and 48 (the fine step) and its neighbours at fine 32, and keeps the band nearest 5.0 GHz at fine 32. Where that band is at an end of those measured, the search goes on outward a band at a time. A band kept other than the guess gets its own fine step from two more decks at fine 16 and 48, since the step grows as f². A fifth run of the second round steps the fine code from 24 to 16 at 2 ns and prints `fine_step_memory_pct`, its frequency from one reference cycle after the step against the run held at 16, in % of one fine step. The TDC sample decks (below) start with the search, in a child of the bench, since they need only the corner.
2. **Transistor run.** The whole deck (`spice/pll_top.sp`), every analog block on transistors and the logic through d_cosim, starts in bypass on the preset codes, with the off coarse plates preset, and pauses two whole div periods after they have settled (below). ngspice runs on a pipe, so the bench reads the run so far at the pause. It prints the DCO edges in each div period and judges the last two whole div periods before the pause, each on its own. The closing reference edge is then placed on a later div edge, predicted from the mean of those two periods, so that div leads ref_clk by 40 ps at the TDC pins. The reference, the gain writes, the write that closes the loop and the logic's pulse load are altered from the pause on, and the run resumes for ten reference cycles after closing. A second run of the whole deck, the frequency-step run, starts just before it from the same bypass with the fine code offset (Frequency step).
3. **Start-up on the model.** The loop model (Loop model) is fitted at this corner from the search of step 1 and the TDC sample decks, and the logic's own start-up runs on it from reset: band search, acquisition, tracking and normalisation at all six ratios, then lock at N = 20. The gain set stored for N = 20 is written to KP and KI in steps 2 and 4. The sample decks (`tdc::find_threshold`, TDC notes) run eleven leads 2.5 ps apart from -10 to +15 ps and then four leads inside the gap found, so the step of the code from 8 to 9 is known to about 0.5 ps, and they also give the reference buffer's delay.
4. **Settling run**, beside step 2. The specification's two-run form lets only the oscillator and dividers be behavioural, so this deck holds the model's fitted DCO and dividers (the Verilog-A DCO with its divided phase, freq_counter and restart) with the transistor TDC and reference buffer on the stated supply network, and the logic through d_cosim. div leaves the DCO through 1 kOhm and 1 fF of wire, and the reference comes through 1 kOhm and the reference buffer, as in the whole deck. It closes on the preset codes at 13.5 ns with div leading ref_clk by 60 ps, placed from the buffer delay of the sample decks, and runs until the lock detector has held 16 cycles (at most 120 cycles). It gives the settling time, the lock detector's decision and the frequency error over the last 16 cycles. Its forced maximum step is 5 ps (Time step and tolerance).

The model keeps its own TDC for the phase-step comparison with the transistor run, for the model bench and for the hop.

Every run closes the loop with CTRL = 9 (lock mode with the dither bit), so tdc_dither carries a new pseudo-random code every cycle from the closing edge on and the TDC's sample clock moves by that code in eighths of a cell. The model's TDC takes the same dither, with the shift of the sample clock at each code that the sample decks measure at the corner (TDC notes, Dither). The loop response of the six stored gain sets takes the TDC at its in-lock gain, the quantiser gain of the locked loop with that set, the measured shifts and the jitter budget's random time error at the corner (scripts/quantiser_gain.py), and prints it beside each set. No run searches, so div_restart stays low, and div_counter's restart input is held by the logic's output through its wire.

## Start and register writes

Every deck with the dividers or the logic powers up: all nodes start at 0 V and the supply ramps to vdd in 0.5 ns, with no `.ic`. The ring stays stopped until the logic drops enable_n on the third reference edge (3.5 ns), and then starts by itself (DCO, Enable and start-up). The reset is released at 1.25 ns, and the reset synchroniser and the writes of COARSE and FINE run on reference edges 1 ns apart (1.5 to 5.5 ns). FINE reaches the code lines through the loop filter's output register one edge after its write, so one more edge follows at 9.5 ns. A write is on the port from 0.25 ns before its edge to 0.75 ns after it, and the port is low between writes. Nothing reaches the port earlier than 0.25 ns before an edge, so the transistor run can place its later edges at the pause. Where the gains are given, KP and KI are written on two edges 1 ns and 2 ns after the pause, and the closing edge comes at least 1 ns after the second. From the closing edge the reference runs at 250 MHz. The logic ignores the TDC in bypass, so the fast edges change nothing but the time spent before closing.

COARSE resets to the slowest band, so its write at 4.5 ns switches most of the coarse bank off. Left alone, the off plates would charge to vdd through their resistors with a time constant of 2.9 ns at tt, which scales with res_scale·cap_scale (3.8 ns at ss, 2.1 ns at ff), and the DCO would run up to 2% fast at first. Every coarse cell is on until the write, so the plates cannot start charged. Instead the deck ties each off coarse plate of the preset band to vdd_dco through an ideal switch and 5.4 kOhm over the cell's weight (0.2 ns against its capacitor) from 6.5 ns, 1 ns after the edge that follows the write, to 9.5 ns, the edge that puts FINE on the code lines. The switch is open from then on (1 TOhm). The ring's mean level moves when the plates are let go, and at tt the frequency over one div period read +137, +102, +95 and +96 ppm in the periods that began 2.3, 6.3, 10.3 and 14.3 ns after the release (a scratch run of the whole deck of the 3f8cf76 clean-clone run with the switches added, not kept). At ss the release moved the frequency further. A trial run of the whole deck of the 3f8cf76 clean-clone run at ss with the switches added (band 3, not kept) read +269, +162, +128, +117 and +112 ppm in the div periods that began 2.8 to 18.8 ns after the release, decaying with about the plate time constant, against +112 ppm in the last two periods of the clean-clone run. The bench judges the bypass frequency from three plate time constants after the release (18.2, 21.0 and 15.8 ns at tt, ss and ff, against 28.7, 36.2 and 22.3 ns before the preset), and the pause comes 12.5 ns later, so that two whole div periods fall between. At ss that judges periods that still read up to 5 ppm fast (+117 and +112 ppm in the trial). Against a fine step of about 640 ppm there, and with the closing edge placed from the mean of the two periods, this moves the closing edge by well under 0.1 ps, so we kept three time constants at every corner. Four would hold the judged periods within about 1 ppm at ss and cost 2.1 to 3.8 ns of the transistor run a corner. At ss the earlier fixed judgement at 17 ns, with no preset, read +661 and +23 ppm in its two periods, a DCO still slowing.

The DCO search decks start from an operating point instead, with enable_n held low by a source and the ring nodes held at 0.45, 0.55 and 0.5 of vdd and released at the start. The mean level of every node, and with it every off plate, then starts close to where the running ring holds it, and 5 ns is enough to settle. At ff about one setting in ten finds no operating point, so a deck that fails is solved again in stages, first with the DC levels of its bank as a nodeset and then with vntol at 10 µV (DCO notes, Operating point at ff).

## Lock decision

`locked` is 1 only if both runs pass.

- Settling run: the lock detector asserted before the last 16 cycles and stayed asserted, and the last code is within one of 8.
- Transistor run (`measure::check_decision`), in this order:
  - each of the last two whole div periods before the pause is within ±500 ppm of N·250 MHz, and the two differ by at most 250 ppm, the edge noise of one 4 ns period;
  - every TDC code after closing lies inside 1 to 15, and at least 8 whole div periods hold exactly N DCO edges each;
  - the first correction moves the fine code in the direction of the first error;
  - the div-to-reference error shrinks by more than a 500 ppm offset alone could move it over the run (18 ps over nine cycles), from the first error to the mean of the last three magnitudes;
  - the trend of the error, the least-squares slope of its last five values, agrees within 500 ppm of the interval (2 ps a cycle) with the trend of the model's run from the same start, at the bypass frequency.

A healthy loop still moves 2 to 3 ps a cycle after ten cycles, so the last test is against the model, not against a flat phase. A phase that walks through zero by drift alone (div 2000 ppm slow, 8 ps a cycle) shrinks by only 16 ps, and a constant 1000 ppm offset with no loop action moves 4 ps a cycle against the model's 1.6 ps, so both fail. The unit tests hold these records.

The test first compared the last change of the error alone. With the 3-bit dither one decision moves that change by about a picosecond, and in the clean-clone `.ci/run` of 3f8cf76 the ff run read -1.20 ps against the model's -3.39 ps and failed, although its errors (39.9 down to -0.4 ps) and the model's (39.9 down to 0.5 ps) settle alike. Their trends over the last five edges are -3.25 and -3.95 ps a cycle, and at tt and ss of the same run -3.42 against -3.21 and -4.69 against -4.12 ps. The ff record is kept as a unit test case. `signoff sim signoff/dhara.toml loop --corner ff` on d2bac53, with the trend test, read the same codes and errors and passed: trend -3.26 against -3.95 ps a cycle, phase step 11.1%, 25.598 mW and -56.96 dBc.

The allowance stays at 500 ppm, the bypass limit, rather than a figure from the dither's step. A step that one dither decision leaves in the edge errors moves the slope over five edges by at most 0.3 of that step, and the kept records differ from their models by 0.21 (tt), 0.57 (ss) and 0.69 ps a cycle (ff) with the 3-bit dither, and by 0.00 ps a cycle in the tt run of d2259ab with the 2-bit dither, whose last change had read -1.57 against -3.49 ps. That record passes also against its model with the matched frequency moved by -50 ppm (trend -3.10 ps a cycle). The tt records of both runs are unit test cases beside the ff one.

The bench prints each figure (`bypass_freq_error_ppm`, `bypass_period_spread_ppm`, `check_lowest_code`, `check_highest_code`, `check_wrong_counts`, `check_error_start_ps`, `check_error_end_ps`, `check_locked`). Power and spur are printed only from a transistor run that passes, and the model is compared with it only then. clk_out stays gated until the lock detector asserts, after 32 cycles, so the transistor run is read at the dco_buffer output ahead of the gate.

## Frequency step

The specification's row model_frequency_step compares the model with the transistors on the response to a frequency step. A second run of the whole deck serves it (`freq_step.sp`). It starts from the same bypass as the check run, but FINE is written a stated number of LSB above the preset (`freq_step_offset_lsb`), so the DCO runs slow by that many fine steps. The closing edge is placed with div on the reference, and the loop must pull the DCO back to 5.0 GHz. The run keeps 20 reference cycles after closing, because ten cycles of a phase step do not reach the integral path (review item DR38). It also keeps 0.5 ns after its last source edge, not 0.2 ns, because the last div edge falls the reference buffer delay and the error after that edge (0.14 ns at tt, more at ss).

The offset is sized so that the div edge error peaks at 6 to 7 TDC cells with div late, which keeps the code away from 16 (DR48). The peak in cells follows the offset times G = N·fine_period/cell_delay, so it differs by corner:

| corner | offset | model peak | model used |
|---|---|---|---|
| tt | 7 LSB | 6.4 cells (-85.6 ps) | the fit of the tt run below |
| ss | 7 LSB | 6.4 cells (-123.2 ps) | the fit of the ss run below, with the gains stored at ss in the clean-clone run of a34f2e8 |
| ff | 8 LSB | 6.2 cells (-60.6 ps) | the fit of the ff run below (`model::fit` on its search and sample decks), with the gains stored at ff in that run |

These are scratch runs of the model (not kept), 20 cycles from zero lead with the law matched to 5.0 GHz at the preset. The ss and ff runs stopped before their start-up stored gains for N = 20, hence the earlier gains. At ff 7 LSB peaked at only 5.6 cells, and at tt and ss 8 LSB passed 7 cells (7.35 and 7.39). The earlier hand cases (Loop model notes, Results) found 5 LSB best, but on a TDC with a 10.03 ps cell at tt. The bench prints the peak of its own model (`freq_step_model_peak_cells`) beside the run's (`freq_step_peak_cells`) at every corner.

The preset fine code must lie within 17 to 46, so that no band walk falls in the run. Where it does not, the run is not started, the bench says why and gives no figure, and the row fails.

The run has checks of its own (`measure::frequency_step_decision`), in this order:

- the two bypass periods differ by at most 250 ppm;
- their mean lies below -500 ppm, a step beyond the lock allowance and on the slow side;
- every TDC code after closing lies inside 1 to 15;
- at least 18 whole div periods follow closing, each with exactly N DCO edges;
- the largest edge error is negative (div late);
- the last edge error is smaller in magnitude than that peak, so the loop has turned it.

The model starts from the same preset, offset, gains and lead (the run's first error), with its law moved so that it gives the run's bypass frequency at the offset code. `freq_step_error_pct` is the normalised RMS difference of the div edge errors after the two edges that match by construction (`measure::phase_step_rms_pct`, as for the phase step), and `freq_step_all_edges_pct` is taken over every edge. Both are printed only from a run that passed its checks. The lock figures come from the check run and the settling run alone, and a failure of this run leaves them as they are.

The frequency-step run is the longest of the bench, so it starts first, right after the search, with the check run beside it. Each runs on one thread at the same 2 ps maximum step and tolerance, and it saves only the DCO clock, the reference, div and the TDC code. Its CPU (`freq_step_cpu_s`) is read, like the check run's, from the shell's `times` at the end of its log.

At tt, `signoff sim signoff/dhara.toml loop --corner tt --out /work/runs/fs_tt` on b5404b0 ran the bench in 43 minutes of wall time on a machine loaded to about 10 to 12 on its 8 cores. The run passed its checks. It adds a deck of its own and changes neither the check run's deck nor the settling run's.

| figure, tt | frequency-step run | model from the same start |
|---|---|---|
| preset fine code, offset | 30, 7 LSB (FINE 37) | the same |
| bypass, each of the last two div periods | -3270.0, -3280.8 ppm | matched to their mean |
| TDC codes after closing | 8 7 6 6 6 4 4 3 3 3 3 3 3 3 2 2 1 1 2 3 | |
| DCO edges a div period | 20 in each of 20 | |
| div-to-reference error at the first three edges | -1.3, -15.2, -29.8 ps | -1.3, -14.5, -27.6 ps |
| peak error | -110.4 ps (8.23 cells) at edge 16 | -86.9 ps (6.48 cells) at edge 17 |
| error at edge 20 | -97.1 ps | -79.8 ps |
| `freq_step_error_pct`, `freq_step_all_edges_pct` | 18.3%, 18.3% | |
| CPU, simulated time | 2,051 s, 116.4 ns (17.6 s a ns) | 1.1 s |

The figure meets the specification's 20% at tt. The check run beside it took 1,326 s for 76.1 ns and the settling run 1,919 s. The frequency-step run took the most CPU of the bench, but the settling run starts after the model's start-up, 7 minutes later, and it ended 4.5 minutes after the frequency-step run (38.6 and 43.1 minutes after signoff started). The whole bench took about 98 minutes of CPU.

The transistor run went 1.75 cells deeper than the model, and its codes came within one of saturation. Its error grows faster from the first interval on (13.9 against 13.2 ps, before any correction) and keeps growing faster to edge 16. From -30 to -66 ps of error the codes are those of the model's TDC law at the mean dither shift, but from -84 to -110 ps they read one to two codes higher (3 at -97.1 ps, where the law gives 1). The model's TDC takes one cell delay, the rising figure near the threshold, for every tap, so far from the threshold it gives the loop more gain than the transistor TDC does. On the same run the model with G × 0.8 reads 6.9%, and 46.2% on the phase step (Loop model notes, Sensitivity). At ss, `signoff sim signoff/dhara.toml loop --corner ss --out /work/runs/fs_ss` on f841fd1 stopped in the logic's start-up on the model, before either transistor run closed. Within its 5,000 cycles the logic stored gain sets for N = 10 and 12 only. At N = 10 it left normalisation to track in band 43 and searched again three times (band 42 each time) before it stored the set at 15.87 µs. The preset there was band 3 at fine 45, inside 17 to 46, and the frequency-step run had started with FINE at 52. The start-up does not depend on the frequency-step run. At ff, `signoff sim signoff/dhara.toml loop --corner ff --out /work/runs/fs_ff` on 40d1108 stopped in the same step, at the check that the model's fine step in the kept band matches the measured one (1.5349 against 1.5365 MHz in band 73, 0.1% allowed). The search guessed band 72 and kept band 73, as before. No ss or ff figure comes from these runs, and whether the codes stay inside 1 to 15 there is not known yet.

In the clean-clone `.ci/run` of 9d53446, with the logic's load of the flow and the pulse load through the bypass (Supply and return), the frequency step read 6.4%, 7.5% and 8.6% at tt, ss and ff (the same over every edge), with the model's peak at 6.65, 6.55 and 5.53 cells, and the runs took 1,936, 1,962 and 1,866 s of CPU. At ff the peak falls short of the 6 to 7 cells the offset is sized for (pending frequency_step_peak). The phase step of the check runs read 5.0%, 7.4% and 4.7%.

## Supply and return

Every deck with more than one block has the stated network: an ideal source to the tile node through 50 mOhm·res_scale and 50 pH, the same from the tile vss (the blocks' vss) to ground, 0.25 Ohm·res_scale from the tile node to vdd, 50 pF on vdd_dco and 20 pF on vdd (inside pll_top in the whole deck). vdd_dco has a bump of its own: a second 50 mOhm·res_scale and 50 pH from the source to its own tile node, and 0.25 Ohm·res_scale from there to vdd_dco. The return stays shared, so the other blocks' and the logic's return current still crosses the ring (`spice::dco_grid_lines`). Power is the mean of v·i into vdd and vdd_dco less the logic's pulse load. The logic's clock input loads ref_clk with the routed flow's figure, 2.18 fF of root buffer input and 5.24 fF of its own wire (flow bench in the clean-clone `.ci/run` of 70122e2, `ref_clk_load_ff` = 7.419).

The logic draws the charge of the flow bench's power in lock (Loop logic notes, Power in lock). The flow gives 1.320 mW at its fast Liberty corner (0.77 V) and 0.845 mW at its slow one (0.63 V) (clean-clone `.ci/run` of a34f2e8), so the logic switches 8.9 and 8.5 pF a cycle. The decks draw that capacitance's charge at their own supply, the fast corner's at tt and ff and the slow one's at ss: 6.23 pC at tt, 5.66 pC at ss and 6.55 pC at ff, or 1.09, 0.94 and 1.20 mW. The charge is a triangle on vdd that starts at the logic's clock pin, 40 ps after each rising source edge (the reference buffer's delay at tt), peaks at the clock tree's mean latency to the flops and ends at twice it. The latency is the flow bench's `clock_latency_*` at the kit's slow corner for ss (171 to 227 ps, mean 199 ps) and fast corner for ff (88 to 123 ps, mean 106 ps), and the mean of the two, 152 ps, at tt (`tclsh benches/flow.tcl lock` on the flow run of `signoff sim signoff/dhara.toml flow` at e426ede). Power subtracts the pulse's nominal power, while the pulse delivers its charge at the drooping vdd, so the block power reads slightly low (about 0.09 mW at 1.32 mW in a linear deck of the network).

In the whole deck the reference stays still between the register writes and the pause, but the pulse load runs every 4 ns from one reference period after the FINE write to at least one period before the pause. The bypass that places the closing edge and matches the model's frequency is then read on the supply of the locked loop, while the logic's state at closing, its dither sequence included, stays that of the model's run, which has no edges there (DR60).

The search decks put the logic's pulses at 3 and 7 ns and read each setting over exactly one reference cycle, 5 to 9 ns, 2 ns after each pulse, where the package ringing has died down. The mean comes from the ring's phase interpolated between the crossings on either side of each end (`measure::window_frequency`), since a first-to-last span leaves out part of a cycle at each end, which the ringing biases. The decks run on to 10 ns for the crossing after the window.

This network follows a finding of the review of the logic's supply (DR55 to DR59 in the design review). With the 200 ps pulse at 1.19 mW on the earlier network, where vdd_dco hung from the shared tile node, the tile node carried the logic's charge through the package, and vdd_dco rang by 55 mV peak to peak after each pulse (`signoff sim signoff/dhara.toml loop --corner tt` on d12f1c6). The search window then spanned 1.25 reference cycles, the fine step read 2.6787 against 2.3734 MHz, the transistor run lay 63.1% from the model, and the spur read -34.34 dBc against the -35 dBc limit. With the own bump and the window of one whole cycle, but still the 200 ps pulse 20 ps after the source edge and 1.320 mW (the same command on e426ede), the loop locked at 11.00 ppm with a spur of -36.59 dBc, but the phase step read 19.8%: the pulse began before the logic's clock had reached it and drooped the TDC's supply while it sampled, where the sample decks that fit the model run without the pulse.

The integration must keep vdd_dco on its own package net back to the regulator. The own bump gives its 6 dB of spur only if the two paths are apart. With a quarter of the 50 mOhm and 50 pH common to both, the logic's share of the spur rises from about -40.3 to -38.4 dBc, and with all of it common to -34.3 dBc (linear decks of the review).

Each tile node carries 1 pF of grid capacitance, also an estimate. Without it the tile nodes are set by the package inductors alone, and a step in current (such as the release of a held node at the start) has no finite solution. The lossless 1 pF rings with the package inductance at 22 GHz with a Q near 140, which no grid shows, and the solver follows that ringing with steps of about 3 ps in the settling run. 7 Ohm in series with each 1 pF damped it and cut the settling run's time points by a third in a 60 ns scratch run at tt, but the jitter bench's kicked run at ss then stopped with a time step too small at the tile node (clean-clone run of db5e537), so the capacitance stays lossless for now.

The spur sensitivity to ripple on the tile node is measured once, at tt, by `make spur-sensitivity`. It runs the DCO search and then the search deck at the preset codes (band 31, fine 45) with 1 mV of 250 MHz sine on the ideal source, read over ten reference periods after 5 ns. The loop's bandwidth is far below 250 MHz, so the open ring stands for the closed loop here. In its run on ef817d8, 0.979 mV of the ripple reached vdd_dco and the spur was -31.43 dBc, so the specification's -35 dBc allows about 0.66 mV of 250 MHz ripple on the tile node. That agrees with the supply pushing of about 14 GHz/V, which gives a deviation of 14 MHz and a sideband of -31 dBc for 1 mV.

## Time step and tolerance

The decks with the ring run trap with a 2.5 ps maximum step, and the transistor run with 2 ps. At 5 ps the whole deck stopped with a time step too small at 4.6 to 6.3 ns, and at 10 ps at 4.8 ns. At 5 ps the last Newton iterates before the stop took the series nodes of div_counter's next-state gates to -18 and +40 V (read with a logging wrapper around the kit's model library), the runaway of DR14 on nets that do carry their wire loads. Only the search's first round, which guesses the band, runs at a relative tolerance of 1e-3. Every round that sets the preset runs at the configuration's 1e-4, as the transistor run does, since 1e-3 moved the ring by 400 to 545 ppm against the whole deck. At 1e-4 some search decks at ff found no operating point (bands 73 and 74 in scratch runs at ff): gmin and source stepping failed and every node went to NaN, the runaway of a Newton iterate with no voltage limiting. The same decks converged with vntol at 10 uV (about a seventh of what reltol allows on a 0.7 V node), so a setting whose operating point fails is run once more with it, and the bench says so. The DCO figures of the specification come from the DCO bench, not from these decks.

The TDC sample decks take the 2.5 ps maximum step of the ring decks. With them at the transistor run's 2 ps (clean-clone run of 321289b), the settling run at ff, whose delays the bench fits from them, stopped with a time step too small at 47.6 ns, so they stay at 2.5 ps, and the step from 8 to 9 that they read is taken at a step half a ps above the transistor run's. The model takes a 10 ps maximum step (Loop model, CPU time). The settling run has no ring, and its step is forced to 5 ps. At 10 ps and 50 ps that deck stopped at its first reference edge. `make settling-step` runs it at 5 ps and at 2.5 ps side by side at tt, after the same search, sample decks and start-up, and prints the settling figures of both. In its run on 13a6eb2 (tt, preset band 31 and fine 48, KP 2825 and KI 1704 from the start-up) the two decks gave the same 57 codes after closing, the lock detector asserted 164.0 ns after closing in both, both settled from cycle 10, and the frequency error over the last 16 cycles was -11.69 ppm at 5 ps and -11.63 ppm at 2.5 ps. They took 1,214 and 1,412 s of CPU side by side on a machine loaded to about 10, so the smaller step costs little here, since the TDC's own edges hold the step near 2 ps most of the time.

## Failures met

The settling run held the transistor TDC, the reference buffer and a behavioural DCO, was replaced for a while by the whole loop model, and now holds the transistor TDC and buffer again with the model's DCO. Its failures below stay as a record.

- The ring has no stable operating point, and on the first whole deck gmin stepping failed. The first bench started every run with `uic` from the ring nodes alone, so every other node, the decoupling included, started at 0 V, and the supply and the off plates settled during the measured cycles.
- The plate of every off bank cell floated, held only by its capacitor and the off switch's leakage. Plate and ring levels settled together over tens of ns, and the search deck, measured during that transient, read 0.73% faster than the whole deck at the same codes, so the transistor runs started out of lock. Every off plate is now held at vdd through a resistor (`doc/dco.md`).
- The whole deck's operating point, and that of a bypass deck at ff, did not converge with the ring nodes held at mid-supply: the counters' bistables and the dynamic node of div2_tspc leave many devices near mid-supply, and the kit's models do no voltage limiting. Where it did converge at tt, the release of the held nodes was a step of 9 mA in the return inductor, and the first time step failed at the tile node. These decks now power up from 0 V.
- At ff the DCO search stopped with a time step too small at 3.03 ns, just after the corner of the reference's falling edge, at every maximum step. The output of the reference load cell had no capacitor, one Newton iterate there ran away (the kit's models do no voltage limiting), and every node went to NaN. That net now carries its stated wire, and every net of the loop decks has a capacitor (`doc/ff_search_note.md`).
- The settling run at ff stopped with a time step too small just after falling reference edges, at every maximum step from 5 to 10 ps. The output of a reference dummy cell in the TDC, loaded by a bare 0.15 fF, went -0.99, +4.99, -11.1 and 3,423 V over successive Newton iterates, and every node was NaN after that. Each dummy copies a line cell, so its output now carries the 0.45 fF of a tap, and the deck ran the first 40 ns at 10 ps (`doc/settling_step_note.md`).
- With the dummies loaded, the settling run at ff stopped at 39.34 ns on a rising div edge. A Newton overshoot at the head of the delay line reached the transparent samplers, and the middle node of a keeper stack in one of them, floating with both its devices off, went to 69 V. The keepers of tdc_sampler and tdc_retime are now an inverter and a pass gate, so no node of the flops is left undriven, and scratch copies of the ff, tt and ss settling decks ran their 100 cycles and locked (`doc/settling_step_note.md`).
- d_cosim's own output delay defaulted to 1 ns, so every logic output reached the deck 1 ns after its reference edge. It is now set to 1 ps.
- Decks started side by side in one folder rewrote its `.spiceinit` while ngspice read it, and one run came up without the kit's models. The file is now replaced by a rename.
- `rusage cputime` prints nothing in ngspice 45. The bench reads `rusage time`.
- A window end computed in floating point lay a rounding error past the last sample, and the bench stopped in a measurement with "phase does not cover". The coverage checks now accept an end on the last sample within 1e-9 of the window.
- Kit flops in the counters had no DC operating point in ngspice, and kit cells carried about 3,800 parasitic resistors into the whole deck. The counters and code drivers now use our own gates (`doc/divider.md`).
- With XSPICE devices in the deck the truncation tolerance falls to 1, which drives the mean step of the ring decks down to 1.4 ps. `.options xtrtol=7` restores the analog default there. In the settling run, which has no ring, xtrtol=7 let one step span a whole TDC transition, so that deck keeps 1.
- KLU stopped the loop decks with a time step too small. The default solver serves.
- The settling run as the whole loop model, with a behavioural TDC and reference buffer, went beyond the specification's two-run form, which lets only the oscillator and dividers be behavioural. The TDC's dead zone and thresholds set the loop's behaviour in lock, With the transistor TDC back, the codes at tt rest on 7 for about 25 cycles before they settle on 8 (13a6eb2).
- The transistor run's decision passed a phase that walked through zero by drift alone, and constant offsets with no loop action, because it asked only that the error shrink. It now asks for a shrink beyond what the 500 ppm allowance could give and a last change that agrees with the model's (Lock decision).
- In the clean-clone `.ci/run` of 2494a34 the transistor run at ss stopped with a time step too small at 51.9 ns, at vdd_dco's sense branch, 3.2 ns after the pause, among the gain writes and the closing edge (the runaway of a Newton iterate with no voltage limiting, as in DR14). The same deck on the 9-bit bank with every unit had run through at ss. A transistor run that stopped so started once more at a 2 ps maximum step, whose time points fall elsewhere, and the bench printed both. It stopped at the same point in every clean-clone run after that (the last on 3a2b546, after 640 s of CPU), and with the rerun (1,479 s) the ss loop bench was CI's longest path, 45.1 minutes in all. The transistor run now takes 2 ps at every corner from the start, and a run that stops starts once more at 1.6 ps.
- On the 8-bit bank at ss the search guessed band 4 and kept band 6, and took the fine code for band 6 from band 4's fine step, 9% larger. The preset came a whole code out, and the two bypass periods read -718.6 and -718.7 ppm, beyond the ±500 ppm allowance (scratch run on the integration of the 8-bit bank, stopped at the pause). A band kept other than the guess now gets its own fine step, which puts that preset at fine 17 in place of 18, about 650 ppm faster.
- At ss the fixed bypass judgement after 17 ns read +661 and +23 ppm in its two periods, a DCO still slowing after the COARSE write, and passed on their mean. The bench now waits eight plate time constants at the corner and judges each period, and at ss the two read -354.1 and -346.4 ppm (13a6eb2).

- In the clean-clone run of 5b83b0e the settling run at ff stopped with a time step too small at 13.47 ns, on the div edge that leads the closing reference edge by 60 ps. The same deck in its earlier form, closing at 27.8 ns, ran its 100 cycles at ff with the changed keepers. The present form sets div's start phase at a pause at 7 ns, which moves div by a step in phase. Scratch copies of the ff deck run to 16 ns showed that step to be the cause: with the start phase set from 0 ns the deck ran past 13.47 ns, with the step at 7 ns it stopped there again, and with the phase ramped in from 7.5 to 11.5 ns it ran past, with the same div edge at closing (13.473 ns). The bench now ramps the phase in, and the ff lock rows stay open until a CI run shows them.

## CPU time

CPU is taken from the process (the shell's times after each ngspice), since ngspice's analysis time is wall time on a loaded machine. Measured in `signoff sim signoff/dhara.toml loop` runs, one corner at a time beside other work on 8 cores (a load of about 6 to 12): tt and ff on the integration of the 8-bit bank with the merged fine elements in the whole deck, ss on 13a6eb2 (9-bit bank, every unit):

| deck | simulated | tt | ss | ff |
|---|---|---|---|---|
| search, every round | 10 ns a setting | 148 s (merged cells) | 548 s | 715 s (two settings run twice) |
| TDC sample decks, two rounds | 9.8 and 7.8 ns, then 7.8 ns | 127 s | 166 s | 188 s |
| logic's start-up on the model | 16.0 us | 187 s | 191 s | 219 s |
| transistor run, with its bypass up to the pause | 84 to 93 ns | 1,610 s (merged cells) | 2,077 s | 1,649 s (merged cells) |
| settling run, transistor TDC, until lock has held 16 cycles | 228 to 332 ns after closing | 1,210 s | 1,148 s | 1,824 s |

In the clean-clone `.ci/run` of e71be1e, with the transistor run at 2 ps, the search took 335, 501 and 562 s of CPU at tt, ss and ff, the transistor run 1,279, 1,335 and 1,155 s, and the settling run 767, 710 and 1,160 s. The whole `.ci/run` took 41.5 minutes and 293 minutes of CPU. The same search decks took 430, 603 and 665 s in the run of 321289b an hour earlier, and 414, 580 and 634 s in the run of b2469dd an hour later, which took 47.8 minutes and 342 CPU minutes in all, over CI's budget (pending `ci_time`). These figures move by some 20% with the host's load.

In the clean-clone `.ci/run` of d2259ab, the first with the dither and the restart input in the whole deck, the transistor run took 1,418, 1,516 and 1,349 s of CPU at tt, ss and ff, and the whole `.ci/run` 56.3 minutes and 352 CPU minutes (pending `ci_time`). Its transistor runs passed at every corner. At tt the last change of the error read -1.57 ps against the model's -3.49 ps, 1.92 ps apart against the 2 ps allowed: the two runs took one dither decision apart at the eighth cycle and met again at the tenth, so with the dither this check has less room than before (ss 0.15 ps, ff 0.04 ps apart).

### Merged search decks and the plate preset

The search decks took the units until the ff operating point was solved in stages (DCO notes, Operating point at ff), and the whole deck started in bypass with the off plates charging from vss. `nice -n 10 signoff sim signoff/dhara.toml loop --corner tt --out build/signoff/loop_tt_cpu` at commit f66c375 ran with both changes on a machine loaded to about 8, and the clean-clone run of 3f8cf76 is the run before them. CPU is from the run folders (the .cpu records, and the shell's times at the end of check.log for the transistor run).

| figure, tt | 3f8cf76 | f66c375 |
|---|---|---|
| search frequencies, 8 settings | | the same to 0.2 ppm (30/16 and 30/48 moved by 0.2 ppm, the rest by none) |
| preset_band, preset_fine, fine_step_mhz, fine_step_memory_pct | 30, 30, 2.3734, 4.6 | 30, 30, 2.3734, 4.6 |
| search CPU | 444 s | 126 s |
| bypass periods judged from | 32.89 ns | 19.83 ns |
| bypass, each period and both | +100.6, +101.4, +101.0 ppm | +95.2, +97.3, +96.3 ppm |
| DCO edges a div period in bypass | 20, 20 | 20, 20 |
| transistor run, stop | 88.9 ns | 78.4 ns |
| transistor run: codes, counts, first error, fine code | 11 11 11 11 11 10 10 9 9 9, all 20, 3, 30 to 32 | the same |
| div-to-reference error, first and last | 39.85, 3.03 ps | 39.81, 3.09 ps |
| check_run_freq_error_ppm | -1028.1 | -1029.2 |
| phase_step_error_pct | 4.9 | 4.2 |
| power_mw, spur_dbc | 15.765, -55.47 | 15.765, -55.48 |
| transistor run CPU | 1,630 s | 1,377 s |
| KP, KI from the start-up | 3792, 2288 | 3770, 2275 |
| settling run: lock_asserted_ns, settle_ns, freq_error_ppm | 280.0, 108.0, 11.84 | 312.0, 108.0, 16.69 |
| settling run CPU | 1,650 s | 1,733 s |
| bench CPU | 70.4 min | 60.6 min |

The same bench at ff (`--corner ff --out build/signoff/loop_ff_cpu`, same commit) found an operating point at every search setting on the first try, so the stages were not needed there. In the clean-clone run, unit by unit, two settings had needed vntol at 10 µV.

| figure, ff | 3f8cf76 | f66c375 |
|---|---|---|
| search frequencies, 11 settings | | the same to 3 ppm (band 0 -2.8 ppm, 71/32 +0.2 ppm, 73/16 -0.6 ppm, the rest by none) |
| preset_band, preset_fine, fine_step_mhz, fine_step_memory_pct | 73, 20, 1.4409, 4.0 | 73, 20, 1.4408, 4.0 |
| search CPU | 710 s | 242 s |
| bypass periods judged from | 24.64 ns | 20.28 ns |
| bypass, each period and both | -13.2, -13.1, -13.2 ppm | -15.0, -14.6, -14.8 ppm |
| transistor run: counts, first error, fine code | all 20, 5, 20 to 25 | the same |
| transistor run: codes | 13 13 12 12 12 11 10 9 9 9 | 13 12 12 12 12 11 10 10 10 9 |
| div-to-reference error, first and last | 39.9, -0.4 ps | 39.9, -1.5 ps |
| trend of the last five errors, model | -3.25, -3.95 ps a cycle (from the errors) | -3.68, -3.95 ps a cycle |
| check_locked, phase_step_error_pct | 0 under the earlier test of the last change (Lock decision) | 1, 7.6 |
| power_mw, spur_dbc | 25.598, -56.96 (window figures) | 25.598, -57.42 |
| transistor run CPU | 1,570 s | 1,276 s |
| KP, KI from the start-up | 4166, 2513 | 4166, 2513 |
| settling run: lock_asserted_ns, settle_ns, freq_error_ppm | 320.0, 180.0, 20.77 | 320.0, 180.0, 3.40 |
| settling run CPU | 1,687 s | 1,565 s |
| bench CPU | 73.1 min | 59.0 min |

At ss (`--corner ss --out build/signoff/loop_ss_cpu`, same commit) the transistor run passed with the same codes and counts as before, and every figure the rows read came out as in the clean-clone run.

| figure, ss | 3f8cf76 | f66c375 |
|---|---|---|
| search frequencies, 8 settings | | the same (3/48 by 0.2 ppm) |
| preset_band, preset_fine, fine_step_mhz, fine_step_memory_pct | 3, 45, 3.2168, -0.4 | 3, 45, 3.2168, -0.4 |
| search CPU | 437 s | 119 s |
| bypass periods judged from | 37.05 ns | 24.33 ns |
| bypass, each period and both | +111.9, +112.0, +111.9 ppm | +116.9, +111.7, +114.3 ppm |
| transistor run: codes, counts, first error, fine code | 10 10 10 10 10 10 10 9 9 9, all 20, 2, 45 to 47 | the same |
| div-to-reference error, first and last | 39.62, 2.44 ps | 39.53, 2.41 ps |
| check_run_freq_error_ppm, phase_step_error_pct | -1076.5, 2.7 | -1076.5, 2.7 |
| power_mw, spur_dbc | 9.461, -56.52 | 9.461, -56.53 |
| transistor run CPU | 1,726 s | 1,217 s |
| settling run: lock_asserted_ns, settle_ns, freq_error_ppm | 280.0, 32.0, 43.18 | 280.0, 32.0, 43.16 |
| bench CPU | 69.9 min | 49.8 min |

Over the three corners the search took 26.5 minutes of CPU unit by unit and 8.1 minutes merged, and the transistor runs 82.1 and 64.5 minutes. The loop bench took 213.4 minutes in the clean-clone run and 169.4 minutes in these three runs, which ran one corner at a time on a machine loaded to about 8, so part of the difference in the settling and sample decks is the host's load.

The bypass frequency came out 4.7 ppm lower with the preset, about 1% of a fine step. vdd_dco was the same within 10 µV over 16 to 30 ns in both runs, and in the trial run the mean level of two preset plates was within 1 mV of it from 16 ns on, so we do not know where the difference comes from. It is about twice the spread between successive div periods of either run. The settling run is not changed by either lever, but the model fitted from the search moved its fine period by 0.015%, and the start-up on it then stored a gain set 0.6% lower, which moved the settling run's lock figures.

The transistor run is the long pole: it starts after the search and runs to the end, while the sample decks, the start-up and the settling run go on beside it. Its time step is held at 2 ps by the maximum step (Time step and tolerance). The bench runs its ngspice at normal priority and every other bench at nice 10, so in CI the transistor and settling runs of the three corners keep a core each. The bench's `minutes` is 150.

The clean-clone `.ci/run` of fad9733 was stopped after 25 minutes. signoff runs eight bench runs at a time, and with the DCO bench's six runs, its mismatch run and the model bench's first corner started first, the loop bench had not started. The closed-loop rows now come first in the limits file.

## Results

See the README's table for the figures, each with its run.

![Lock transient at tt: the settling run on the model, and the phase step against the transistor run (drawn before the settling run held the transistor TDC)](lock_transient.png)

The plot is drawn by `python3 scripts/plot_lock.py FOLDER doc/lock_transient.png --title "(tt)"` from the tt folder of the loop bench in the clean-clone run of dbd858d, when the settling run was still the whole model, and was not drawn again (matplotlib is not installed here). The top two panels are the model's settling run (div lead at each reference edge, and the fine code), the bottom one the div-to-reference error of the transistor run and of the model on the same start.
