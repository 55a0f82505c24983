# TDC and clock buffers

The TDC is a flash delay line. div runs down 16 non-inverting tdc_cell stages, and a tdc_sampler on every tap samples the line at the rising edge of a delayed ref_clk. The delayed ref_clk comes from 8 more tdc_cell stages and one ref_buffer that drives the 16 sampler clock pins. A second ref_buffer on the same tap drives the input of a delay chain (tdc_retime_delay). The chain inverts, and a third ref_buffer behind it drives the 16 tdc_retime flops, which take the code on the falling edge of that code clock, about 0.3 ns after the sample edge at ss. The logic then has nearly a whole reference cycle for its arithmetic before it registers the new DCO code at the next rising edge, one reference cycle after the sample. tdc_code_k is high when the div edge has passed tap k at the sampling instant, and the code is the number of ones.

tdc_dither[2:0] delays the sample clock by its code in eighths of a cell. Seven identical loads sit on the first reference tap (ref_0), four switched by bit 2, two by bit 1 and one by bit 0, each bit through a retime flop on the falling edge. The logic sends a new pseudo-random code every reference cycle and takes the code less its mean, d/8 - 7/16 of a cell, out of the error of the sample it delayed, so the locked loop sees the TDC as a gain near one, centred in its range.

Every cell and flop is built of ASAP7 LVT FinFETs at 20 nm. The kit flops are not used (see the failures below). The whole TDC holds 811 devices.

| port | direction | note |
|---|---|---|
| div | in | 1 fF wire, drives the first line cell only |
| ref_clk | in | 1 fF wire, drives the first reference cell only |
| tdc_dither_0, tdc_dither_1, tdc_dither_2 | in | dither code d, bit 0 first. Each bit has a 1 fF wire and drives one tdc_retime flop, which takes it on the falling edge of ref_clk. The next sample clock comes d/8 of a cell later (see Dither) |
| tdc_code_0 .. tdc_code_15 | out | thermometer code, launched 225 ps (ff) to 507 ps (ss) after the rising edge at the ref_clk pin (Retime clock) |
| vdd, vss | supply | |

## Cells

| cell | devices | sizes and reason |
|---|---|---|
| tdc_cell | two inverters | 3 P / 2 N fins each, for about 10 ps a cell at tt with its own tap load (next cell, a transparent sampler and 0.45 fF) |
| tdc_sampler | static transmission-gate master-slave flop, rising edge, 18 devices | 1-fin pass gates to keep the tap load light, 2-fin master inverter, local clock inverse, keepers of a 1-fin inverter and a 1-fin pass gate |
| tdc_retime | the same flop on the falling edge | its own clock driver, so ref_clk is not loaded with 16 clock pins |
| tdc_retime_delay | two 1/1-fin inverters, each on 6 fF of metal, then a 2/2-fin inverter | about 0.3 ns at ss with 6 devices, where tdc_cell stages would need about 20 cells. It inverts, so the code clock falls after the rising reference edge |
| ref_buffer | two inverters, 2/2 then 10/7 fins | squares the 30 ps reference edge behind 1 kOhm. Inside the TDC the same cell drives the 16 sampler clocks, and its second stage is sized for the sampling offset there |
| tdc_dither_load | 1/1-fin inverter from ctl, 2-fin PMOS switch from the plate to vdd, 1-fin NMOS and 200 kOhm from the plate to vss, 0.403 fF metal and a 5-fin PMOS gate from the node to the plate | one unit delays the sample clock by an eighth of the rising cell delay at every corner (see Dither) |
| dco_buffer | 4/3 fins, then 16/11 fins to out and 4/3 fins to div_out | input load below 1 fF against the 12 fF allowed, clk_out swings rail to rail at 6.5 GHz at ff |

Each reference cell carries a dummy tdc_cell on its output, so it sees about the same load as a line cell with its sampler. The last reference tap drives the two ref_buffer inputs instead. Wire loads follow the plan: 0.15 fF for each cell on a tap or reference net (1.5 fF on ref_0, which carries its three cells and the seven dither units, and 0.60 fF on the last dummy's output, which also clocks the three dither retime flops), 2.55 fF on the 17-pin sample clock and on the 17-pin code clock, 0.30 fF on the 2-pin retime clock and on the chain's output, 0.30 fF on each sampled net, 0.30, 0.45 and 0.75 fF on the retimed dither bits 0, 1 and 2, and 1 fF on div, ref_clk and each tdc_dither bit. The output of each reference dummy carries 0.45 fF, the load of a tap, because the dummy copies a line cell. With a bare 0.15 fF it was the lightest switching net of the TDC, and at ff a Newton iterate there ran away and stopped the settling run with a time step too small.

## Retime clock

The retime edge must come late enough for every sampler to have resolved at ss and early enough to leave the logic about 3.5 ns. The first build took the code on the falling edge of ref_clk, which left the path from tdc_code to the code registers 1.7 ns, and the flow missed setup by 1.025 ns at the kit's slow corner (DR41). The latency from sample to code is one reference cycle either way, since the logic registers the new code at the next rising edge.

The chain takes its input from its own ref_buffer on the last reference tap, so the sample clock keeps its load. Its two slow stages are 1-fin inverters on 6 fF of metal each, sized in scratch decks (ideal supply, 2 ps step) for 311 ps at ss, 196 ps at tt and 125 ps at ff from the retime clock to the code clock. The metal follows cap_scale, so the chain spreads more over the corners than a gate delay (2.5 to 1 from ss to ff). The SDC of the logic (Loop logic notes, OpenROAD flow) states the launch at both ends: at most 520 ps, for the slow corner's setup, and at least 180 ps, for the fast corner's hold.

The tdc bench reads, at every sample of its decks, the delay from the rising sample clock to the falling code clock (both at vdd/2) and the setup of the code to that edge, from the last sampler output to move after the sample clock. It prints the longest delay and the least setup, and fails when no sampler output moved at all. The threshold decks place samples close to the step from 8 to 9, so their slowest sampler is in the figure.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| retime delay, sample clock to code clock (retime_delay_ps) | 189.1 ps | 301.5 ps | 119.6 ps | `signoff sim signoff/dhara.toml tdc` at each corner on the tree of 8157d35, with the 3-bit dither |
| setup of the code to the code clock (retime_setup_ps) | 148.6 ps | 245.4 ps | 95.3 ps | same |
| ref_clk pin to sample clock | 117.3 ps | 166.8 ps | 86.9 ps | scratch copies of the bench's 1 ps deck at c0351f1, one sample at zero lead |
| ref_clk pin to tdc_code_0 | 333.2 ps | 507.4 ps | 225.0 ps | same, the warm-up sample |

Before the merge with the 3-bit dither the bench stopped at ss in its threshold decks (a6186dd): with the junction areas and the half-cell dither load the code at zero lead was 7, and no lead from -10 to +15 ps read 9. With the seven dither units the code at zero lead is 8 at every corner and the step from 8 to 9 lies at 3.75, 6.74 and 2.13 ps (tt, ss, ff), inside the decks' span.

## Dither

The logic sends a code d from 0 to 7 on tdc_dither every reference cycle. It comes from a 15-bit LFSR stepped three bits a cycle, so every code occurs (code 0 once less in 32,767 cycles) and successive codes are uncorrelated. Each bit is retimed by a tdc_retime flop on the falling edge and switches its units on ref_0: one for bit 0, two for bit 1 and four for bit 2. The units are identical, so the sample clock comes d units later than at code 0, and each step from code to code is one unit's worth, the step from 3 to 4 as much as the others, as long as the units add linearly. The bench checks that they do. The logic takes d/8 - 7/16 of a cell out of the error of the sample that d delayed (Logic notes, Loop filter).

With the correction centred on the dither's mean, the error averaged over the codes is zero between two thresholds: the step of code 0 from 7 to 8 and the step of code 7 from 8 to 9, which lie one cell less the shift at code 7 apart. That gap is where the locked loop sits, and it sets the in-lock gain. Every gap between adjacent thresholds must therefore be an eighth of a cell, the seven steps and that closing gap alike. A unit 8% too large leaves the closing gap 56% short and gives an in-lock gain of about 1.2 in scripts/quantiser_gain.py, while each step alone is only 0.01 of a cell off. The bench judges all eight gaps (row tdc_dither_gap_error) and the in-lock gain with the measured shifts (row tdc_in_lock_gain).

The retime flops take their clock from the output of the last reference dummy, not from the code retime clock, so they add no load there and follow the falling reference edge through the reference cells. Each bit then changes seven reference cells and a flop after the falling edge, by the cell delays below about 0.1 ns at tt and 0.2 ns at ss (not measured on the retimed bits), and has some 1.8 ns to settle before the next sample, so every sample is taken with the code the logic set at the rising edge before it, as the logic's correction assumes. The retime is needed because a unit must hold until 36 ps after the rising ref_clk crossing, and the co-simulated logic moves tdc_dither about 13 ps after it (a 1 ps d_cosim delay and a 20 ps bridge edge from the adc_bridge's crossing), while ref_0 is still rising. The timing below was measured on the single half-cell load of the first design, in scratch decks with a 20 ps edge on the control and its midpoint at a set time after the ref_clk crossing:

| midpoint after ref_clk | tt | ss |
|---|---|---|
| 6 ps | | sample clock 2.9 ps early |
| 9 ps | 0.49 ps early | |
| 16 ps | | 0.62 ps early |
| 19 ps | within 0.01 ps | |
| 36 ps | within 0.01 ps | within 0.01 ps |

The error was on samples taken with the load on, because the switch let go of the plate while ref_0 was still rising.

Each unit is a capacitor from ref_0 to a plate, switched the way the DCO's fine unit switches its plate but with the polarity reversed. With ctl high a PMOS switch holds the plate at vdd. With ctl low the plate sits at vss through 200 kOhm, and it then follows the edges of ref_0, so only its small capacitance to ground loads the node. The reversal matters because ref_0 is high whenever a dither bit moves: a plate pulled to vss in that state pulls ref_0 down with it, where a plate pulled to vdd only pushes it up. The repeated code-0 sample at the end of the bench's 1 ps deck, taken after every unit has switched both ways, reads the sample clock within 0.02 ps of the first one at tt.

The capacitor is in two parts, 0.403 fF of metal and the gate of a 5-fin PMOS whose channel is the plate. The gate is inverted over the low part of each ref_0 edge, and only while the plate is at vdd. The two parts follow the corners in opposite ways: the metal share grows against the cell at ss (cap_scale 1.15) and shrinks at ff, and the gate share the other way. The sizing runs (the bench's deck at a 1 ps step, span from code 0 to code 7, in eighths of the rising cell delay a unit) were:

| unit | tt | ss | ff |
|---|---|---|---|
| 0.18 fF, 3-fin gate, 1-fin switch | 0.445 | 0.427 | 0.488 |
| 0.5 fF, 3-fin gate, 2-fin switch | 0.960 | 1.041 | 0.904 |
| 0.18 fF, 8-fin gate, 2-fin switch | 0.978 | 0.879 | 1.143 |
| 0.385 fF, 5-fin gate, 2-fin switch | 0.960 | 0.959 | 0.995 |
| 0.403 fF, 5-fin gate, 2-fin switch (as built) | 0.987 | 0.998 | 1.012 |
| 0.403 fF, 5-fin gate, 3-fin switch | 0.997 | 1.011 | 1.025 |

A third switch fin adds about 0.01 of an eighth at every corner, so the switch does not balance the corners either. The metal and the gate alone cannot hold all three corners closer than this: at ss the step follows the metal about 1.5 times as strongly as at tt, so more metal for tt also lifts ss, and more gate lifts ff. The built unit leaves the closing gap about 0.011 of a cell long at tt and as much short at ff.

## Results

The cell delay, the code at zero phase error and the dither steps are measured by the tdc bench, which signoff runs at every corner. Its deck holds the TDC parent on the supply network of the other decks, with ref_clk from a ref_buffer behind a 1 kOhm source with 30 ps edges and div from a second ref_buffer driven the same way. One sample at zero lead is taken first and not read. The samplers come out of the supply ramp holding ones, and in a scratch deck at tt where all 16 switched at the first sample, its sample clock came 0.56 ps early, so every deck starts with the samplers holding a code near 8, as in operation. One div edge then rises and falls down the line while the reference is low, so every sampler is transparent, and the cell delay is the time from tap 0 to tap 15 over 15 cells at vdd/2. The spread is the slowest of those 15 cells against the mean of its edge. div and the reference then rise together at their sources nine times, at dither codes 0, 7, 1, 6, 2, 5, 3, 4 and 0, so every unit switches both ways. Since the two drivers see the same load, the two pins cross within 1 ps (the bench fails otherwise, and it reads 0.000 ps). tdc_dither moves 0.2 ns after a rising reference edge, once the sample clock has risen, and the TDC takes it on the falling edge 0.2 ns later.

The shift of a code is the delay from the ref_clk pin to the sample clock (xtdc.sample_clk at vdd/2) at that code, less the mean delay at code 0. Because the units only delay the clock, every step from 8 to 9 moves by the same amount. The bench prints the seven steps and the closing gap, each against an eighth of the rising cell delay, and judges the worst in the row tdc_dither_gap_error. The cell delays are some 33% longer than before the junction areas of 1e314e7.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| cell delay, rise / fall | 13.31 / 14.06 ps | 19.32 / 19.74 ps | 9.63 / 10.34 ps | `signoff sim signoff/dhara.toml tdc --corner tt`, then ss and ff, at 4256772 |
| slowest cell against the mean | 0.4% | 0.4% | 0.4% | same |
| code at zero phase error, code 0 | 8 | 8 | 8 | same |
| ref_clk pin to sample clock, code 0 (first and last sample) | 128.404 / 128.384 ps | 185.371 / 185.567 ps | 93.600 / 93.563 ps | same |
| steps from code 0 to 1 ... 6 to 7 | 1.636, 1.621, 1.651, 1.646, 1.644, 1.671, 1.632 ps | 2.654, 2.296, 2.437, 2.351, 2.357, 2.377, 2.298 ps | 1.162, 1.202, 1.221, 1.237, 1.244, 1.226, 1.260 ps | same |
| closing gap (cell less the shift at code 7) | 1.805 ps | 2.554 ps | 1.081 ps | same |
| an eighth of the rising cell delay | 1.663 ps | 2.415 ps | 1.204 ps | same |
| gap errors, in % of a cell | -0.20, -0.32, -0.09, -0.13, -0.14, +0.06, -0.24, +1.07 | +1.23, -0.62, +0.11, -0.34, -0.30, -0.20, -0.61, +0.72 | -0.44, -0.03, +0.18, +0.35, +0.42, +0.23, +0.58, -1.28 | same |
| worst gap error (row tdc_dither_gap_error, at most 2% of a cell) | 1.07%, gap 8 | 1.23%, gap 1 | -1.28%, gap 8 | same |
| CPU of the 1 ps deck (one thread) | 229 s | 188 s | 165 s | same |

At ss the two samples at code 0 differ by 0.20 ps (0.02 ps at tt and 0.04 ps at ff), so the first step and the closing gap there, which both rest on the mean at code 0, carry about 0.4% of a cell of scatter. The steps in the middle follow one another within 0.2% of a cell at every corner, so the units add linearly and the step from code 3 to 4, where every bit changes, is no different from the others.

The in-lock gain comes from scripts/quantiser_gain.py, which runs the locked loop cycle by cycle with the logic's arithmetic (the LFSR's codes, the correction in sixteenths, the PI with its fractional bits, the sigma-delta and one cycle of latency) and the TDC as its thresholds with the measured shifts. It is the least-squares slope of the error on the sampled lead, averaged over eight frequency offsets across one fine LSB, 32,768 cycles each. Every sample carries a white random time error: the rss of the ring's share of the jitter budget and 0.2 ps for one reference buffer edge, both estimates from the jitter notes (Results, runs of 11ecc5d and 8b55412). G follows from the budget's fine step at 5.0 GHz and this bench's cell delay, with KP and KI of the design loop (Kp·G = 0.124, zero at 1.5 MHz). No bench measures the random error of a sample at the corner, so this figure is a model and an estimate, and it is judged in the row tdc_in_lock_gain.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| random time error of a sample | 0.304 ps | 0.366 ps | 0.262 ps | `signoff sim signoff/dhara.toml tdc --corner tt`, then ss and ff, at 4256772 |
| G, KP, KI at N = 20 (design loop) | 0.1438, 3533, 2131 | 0.1379, 3682, 2221 | 0.1215, 4180, 2521 | same |
| in-lock gain at N = 20, half / one / twice the error | 0.9491 / 0.9470 / 0.9503 | 0.9610 / 0.9570 / 0.9471 | 1.0328 / 1.0313 / 1.0305 | same |
| G, KP, KI at N = 10 (design loop) | 0.0719, 7066, 4262 | 0.0690, 7365, 4442 | 0.0608, 8360, 5043 | same |
| in-lock gain at N = 10, half / one / twice the error | 0.9584 / 0.9558 / 0.9572 | 0.9660 / 0.9693 / 0.9587 | 1.0401 / 1.0290 / 1.0366 | same |
| worst deviation from one (row tdc_in_lock_gain, at most 10%) | 5.30% | 5.29% | 4.01% | same |

The gain follows the closing gap, where the loop sits: 1.07% of a cell too long at tt gives 0.95, 1.28% short at ff gives 1.03. It hardly moves from half to twice the random error. The sigma-delta moves the phase by G, 0.06 to 0.14 of a cell, for each fine LSB that it dithers the code, which likely spreads the samples over the neighbouring thresholds whatever the random error.

The bench then finds the lead of div at which the code steps from 8 to 9 at code 0, which the loop model takes as its TDC threshold beside the shifts (`tdc::find_threshold`, also run by the loop bench at its corner). Each sample deck holds the same drivers and TDC, takes the warm-up sample, runs div once down the line for the cell delay, and then takes one sample every 1.5 ns, each at its own lead and code. The first round reads eleven leads 2.5 ps apart from -10 to +15 ps at code 0 in two decks, and one sample at zero lead at each of the codes 1 to 7 for the shifts. The second round is one deck of four samples at code 0 inside the gap between the last 8 and the first 9. The lead is read at the pins from the crossings, the codes must not fall as the lead grows, and the step is the middle of the gap. The decks take the 2.5 ps maximum step of the ring decks, and their shifts agree with the 1 ps deck within 0.07 ps at tt and 0.14 ps at ss and ff.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| step from 8 to 9 at code 0, div leading by (gap) | 3.75 ps (0.47) | 6.74 ps (0.48) | 2.13 ps (0.62) | `signoff sim signoff/dhara.toml tdc --corner tt`, then ss and ff, at 4256772 |
| shifts of codes 1 to 7 at the 2.5 ps step | 1.69, 3.32, 4.90, 6.59, 8.24, 9.81, 11.52 ps | 2.78, 5.08, 7.51, 9.78, 12.02, 14.42, 16.81 ps | 1.16, 2.34, 3.57, 4.78, 6.01, 7.18, 8.42 ps | same |
| CPU of the three decks | 262 s | 228 s | 185 s | same |

The three sample decks hold 18.3, 15.3 and 9.3 ns of simulated time at one sample every 1.5 ns. The CPU figures come from the shell's times after each ngspice, not from ngspice's analysis time.

Before the junction areas the bench read 10.31 ps at tt, not the 9.43 ps on which the reset loop gains rest. That figure came from a phase sweep run outside signoff (rise 9.47 ps, fall 9.38 ps), and the gains have not been moved to the bench figure. The load of the samplers explains most of the gap. A copy of the bench deck run once at tt with the reference held high, so that every sampler master is closed, read 8.65 / 9.04 ps. The sweep's 9.43 ps lies between the open and the closed figures, but its deck is not in the project, so the state of its samplers could not be checked. The code depends only on how far the rising div edge has travelled before the sample clock rises, and the samplers are transparent over that time, so the TDC LSB is the bench's rising figure (13.31 ps at tt with the junction areas).

The remaining figures are from schematic simulations in scratch run folders, not kept, with ngspice 45, trap, 1 ps maximum step. The phase error is the div crossing minus the ref_clk crossing at the TDC pins, both at vdd/2, so a positive error means div is late.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| ref_clk pin to sample clock | 96.1 ps | 136.3 ps | 71.8 ps | sweep_tt, sweep_ss, sweep_ff |
| code at -2.6 ps / +2.4 ps error (tt) | 9 / 8 | | | sweep_tt |
| code at -4.1 ps / +5.9 ps error (ss) | | 8 / 8 | | sweep_ss |
| code at -1.7 ps error (ff) | | | 9 | sweep_ff |
| saturated at 16 / 0 | below -70 ps / above +85 ps | | | sweep_tt |
| CPU time per ns of the TDC deck | 28 s | 28 s | 23 s | same, one thread |

At tt the code is monotonic over the whole sweep, and each code spans two 5 ps steps, as a 9.4 ps LSB requires:

| error (ps) | -102.6 .. -72.6 | -67.6, -62.6 | -57.6, -52.6 | -47.6, -42.6 | -37.6, -32.6 | -27.6, -22.6 | -17.6, -12.6 | -7.6, -2.6 | 2.4, 7.4 | 12.4, 17.4 | 22.4, 27.4 | 32.4, 37.4 | 42.4, 47.4 | 52.4, 57.4 | 62.4, 67.4 | 72.4, 77.4 | 82.4 .. 97.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 16 | 15 | 14 | 13 | 12 | 11 | 10 | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |

The 8 to 9 threshold lies between -2.6 and +2.4 ps at tt, so zero phase error sits about half an LSB off the centre of code 8, on its upper edge. At ss code 8 is centred on zero. At ff the sweep read 9 at -1.7 ps, and the bench reads 8 at zero, so the threshold lies between the two. The sample decks above agree at tt and ff to within their 0.5 ps, and at ss they put the step half a cell above zero, where the sweep found code 8 centred.

Sampler (aperture_tt, tt, each d edge from two line cells, the clock from a ref_buffer carrying 16 clock pins): the decision threshold is d leading the clock by 12.0 ps at vdd/2. The clock-to-q delay is 17.6 ps, and it grows by 10% only within 2.9 ps of the threshold. With d later than the threshold the output does not move. At 0.25 ps steps every output settled to a rail, so the window in which the flop is wrong or slow is well under the 9.4 ps cell. The sampler was not characterised at ss or ff.

ref_buffer (buffers_tt, 250 MHz, 1 kOhm and 30 ps edges in, 3 fF of wire and a tdc_cell out): 0.8 uW, 16.9 ps rise and 20.2 ps fall delay, 6.7 ps output 20-80% edge. At ss the power is 0.7 uW with 21.8 / 26.1 ps delay, at ff 0.8 uW with 13.5 / 16.3 ps.

dco_buffer (buffers_tt, in driven by a 5 GHz pulse through 100 Ohm into 0.6 pF, out loaded with 20 fF, div_out with 1 fF and a div2_tspc): input load 0.45 fF, 66 uW, clk_out 20-80% edge 21.3 ps, and the divider divides correctly. At ss (5 GHz) 65 uW, clk_out reaches 0.015 to 0.652 V with a 35.5 ps edge. At ff (6.5 GHz) 86 uW and a 13.5 ps edge. The bench ring swing was only 0.40 to 0.46 V, so the real ring, which swings further, drives the buffer harder than this.

## Failures met

- The kit DFFHQNx1 has no DC operating point in ngspice (gmin and source stepping end in NaN), so it runs only with uic, and one flop took 52 s of CPU for 2 ns at a 0.1 ps step. The sampler and the retime flop were therefore drawn as static transmission-gate flops of 18 devices without a parasitic network. The TDC then has an operating point, and the whole block runs at about 28 s of CPU per ns.
- With 2 P / 1 N fin inverters the cell was 12.5 ps rise and 13.4 ps fall in place, because the transparent master of each sampler loads its tap. The cell went to 3 P / 2 N fins, for 9.5 / 9.4 ps.
- The reference cells first had no sampler load and were faster than the line cells, which moved the zero-error code by more than one LSB. A dummy tdc_cell now loads each reference tap.
- The sampler needs d 12 ps ahead of its clock, and the clock driver adds its own delay, so the first build read code 9 across zero error. The second stage of ref_buffer was raised from 4/3 to 6/4 and then to 10/7 fins. This moved the threshold by about 8 ps, which leaves it half an LSB short of centring at tt. A faster clock driver of its own, or one less fin of delay in the reference path, is the next step.
- The keepers of the sampler and the retime flop were first clocked inverters, a stack of two devices to each rail. The middle node of a stack floats whenever both its devices are off, and then only its 0.15 fF holds it. At ff a Newton iterate on such a node in a transparent sampler ran away and stopped the settling run of the loop bench. The two middle nodes of each keeper are now joined, which makes the keeper an inverter that always drives its output and a pass gate with the same clocks. The devices and sizes are unchanged, and the keeper holds through two 1-fin devices in series as before.
- The second round first placed its high samples over the low gap moved by the shift and widened by 0.75 ps. At ff all six read 9 and the bench stopped, because one high sample gives the shift there only to within the decks' 0.9 ps of scatter. The widening is now 1.5 ps.
