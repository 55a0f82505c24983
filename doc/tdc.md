# TDC and clock buffers

The TDC is a flash delay line. div runs down 16 non-inverting tdc_cell stages, and a tdc_sampler on every tap samples the line at the rising edge of a delayed ref_clk. The delayed ref_clk comes from 8 more tdc_cell stages and one ref_buffer that drives the 16 sampler clock pins. A second ref_buffer on the same tap drives the retime clock of tdc_dither and the input of a delay chain (tdc_retime_delay). The chain inverts, and a third ref_buffer behind it drives the 16 tdc_retime flops, which take the code on the falling edge of that code clock, about 0.3 ns after the sample edge at ss. The logic then has nearly a whole reference cycle for its arithmetic before it registers the new DCO code at the next rising edge, one reference cycle after the sample. tdc_code_k is high when the div edge has passed tap k at the sampling instant, and the code is the number of ones.

tdc_dither switches a load onto the first reference tap (ref_0) through a retime flop on the falling edge. With it high the sample clock comes half a cell later, so at the same lead the code reads half a cell more taps high on average, and the logic takes that half cell out of the error. The logic moves tdc_dither just after each rising reference edge, so the 8-to-9 step alternates between two thresholds half a cell apart and the code-8 bin no longer holds the phase.

Every cell and flop is built of ASAP7 LVT FinFETs at 20 nm. The kit flops are not used (see the failures below). The whole TDC holds 745 devices.

| port | direction | note |
|---|---|---|
| div | in | 1 fF wire, drives the first line cell only |
| ref_clk | in | 1 fF wire, drives the first reference cell only |
| tdc_dither | in | 1 fF wire, drives one tdc_retime flop, which takes it on the falling edge of ref_clk. High delays the next sample clock by half a cell (see Dither) |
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
| tdc_dither_load | 1/1-fin inverter from ctl, 4-fin PMOS switch from the plate to vdd, 1-fin NMOS and 200 kOhm from the plate to vss, 0.62 fF metal and a 14-fin PMOS gate from the node to the plate | the step is half a cell at every corner (see Dither) |
| dco_buffer | 4/3 fins, then 16/11 fins to out and 4/3 fins to div_out | input load below 1 fF against the 12 fF allowed, clk_out swings rail to rail at 6.5 GHz at ff |

Each reference cell carries a dummy tdc_cell on its output, so it sees about the same load as a line cell with its sampler. The last reference tap drives the two ref_buffer inputs instead. Wire loads follow the plan: 0.15 fF for each cell on a tap or reference net, 2.55 fF on the 17-pin sample clock and on the 17-pin code clock, 0.45 fF on the 3-pin retime clock, 0.30 fF on each sampled net, on the chain's output and on the retimed dither control, and 1 fF on div, ref_clk and tdc_dither. The output of each reference dummy carries 0.45 fF, the load of a tap, because the dummy copies a line cell. With a bare 0.15 fF it was the lightest switching net of the TDC, and at ff a Newton iterate there ran away and stopped the settling run with a time step too small.

## Retime clock

The retime edge must come late enough for every sampler to have resolved at ss and early enough to leave the logic about 3.5 ns. The first build took the code on the falling edge of ref_clk, which left the path from tdc_code to the code registers 1.7 ns, and the flow missed setup by 1.025 ns at the kit's slow corner (DR41). The latency from sample to code is one reference cycle either way, since the logic registers the new code at the next rising edge.

The chain takes its input from the retime clock of tdc_dither, not from the last reference tap, so the sample clock keeps its load. Its two slow stages are 1-fin inverters on 6 fF of metal each, sized in scratch decks (ideal supply, 2 ps step) for 311 ps at ss, 196 ps at tt and 125 ps at ff from the retime clock to the code clock. The metal follows cap_scale, so the chain spreads more over the corners than a gate delay (2.5 to 1 from ss to ff). The SDC of the logic (Loop logic notes, OpenROAD flow) states the launch at both ends: at most 520 ps, for the slow corner's setup, and at least 180 ps, for the fast corner's hold.

The tdc bench reads, at every sample of its decks, the delay from the rising sample clock to the falling code clock (both at vdd/2) and the setup of the code to that edge, from the last sampler output to move after the sample clock. It prints the longest delay and the least setup, and fails when no sampler output moved at all. The threshold decks place samples close to the step from 8 to 9, so their slowest sampler is in the figure.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| retime delay, sample clock to code clock (retime_delay_ps) | 190.2 ps | 302.9 ps | 120.2 ps | `signoff sim signoff/dhara.toml tdc --corner tt` and `--corner ff` at a6186dd; ss from a scratch copy of the 1 ps deck (below) |
| setup of the code to the code clock (retime_setup_ps) | 150.1 ps | 255.5 ps | 95.8 ps | same |
| ref_clk pin to sample clock | 117.3 ps | 166.8 ps | 86.9 ps | scratch copies of the bench's 1 ps deck at c0351f1, one sample at zero lead |
| ref_clk pin to tdc_code_0 | 333.2 ps | 507.4 ps | 225.0 ps | same, the warm-up sample |

At ss the bench stopped in its threshold decks at a6186dd: with the junction areas the cells are slower (13.3 ps at tt), the code at zero lead is 7, and no lead from -10 to +15 ps reads 9, so the bench printed no figure there. The ss figures above come from a scratch copy of the bench's 1 ps deck with four samples (leads 0, +20 and -20 ps low, 0 ps high), which read codes 7, 8, 6 and 7. A copy of the bench's deck on the TDC of 1e314e7, with the code retimed on the falling edge, read the same codes, cell delay and dither shift at tt as the present one (13.31 against 13.30 ps, 3.62 ps), so the retime clock does not move the sampling.

## Dither

The load sits on ref_0, the output of the first reference cell, whose driver is a tdc_cell like every line cell, so the added delay follows the cell. Its control is tdc_dither retimed by one more tdc_retime flop on the retime clock, so it changes about 0.1 ns after the falling reference edge and has some 1.9 ns to settle before the next sample. Each sample is then taken with the level that the logic set at the rising edge before it, as the logic's error assumes. The retime is needed because the load must hold until 36 ps after the rising ref_clk crossing (table below), and the co-simulated logic moves tdc_dither about 13 ps after it (a 1 ps d_cosim delay and a 20 ps bridge edge from the adc_bridge's crossing), while ref_0 is still rising. The first cut drove the load from tdc_dither directly and relied on that hold.

The load is a capacitor from ref_0 to a plate, switched the way the DCO's fine unit switches its plate but with the polarity reversed. With ctl high a PMOS switch holds the plate at vdd. With ctl low the plate sits at vss through 200 kOhm, and it then follows the edges of ref_0, so only its small capacitance to ground loads the node. The reversal matters because ref_0 is high whenever tdc_dither moves: a plate pulled to vss in that state pulls ref_0 down with it (0.70 to 0.44 V at tt in the sizing runs), where a plate pulled to vdd only pushes ref_0 up (to 0.80 V), and the slow release through 200 kOhm moved it by less than 10 mV.

The capacitor is in two parts, 0.62 fF of metal and the gate of a 14-fin PMOS whose channel is the plate. The gate is inverted over the low part of each ref_0 edge, and only while the plate is at vdd. The two parts follow the corners in opposite ways. In the sizing runs (1 ps step, ideal supply), a metal capacitor alone sized for half a cell at tt gave 60.5% of a cell at ss and 41.0% at ff, since it scales with cap_scale and the cell's own load is mostly gates, and a PMOS gate alone gave 43.0% and 61.5%. Together they give 49.9%, 49.9% and 50.6% of the rising cell delay at tt, ss and ff in the bench runs below.

The load also delays the sample clock when off: by 0.84 ps at tt and 1.38 ps at ss in scratch decks at a 1 ps step run with and without it. The 8-to-9 step of the low level moves down by as much.

Timing of tdc_dither, from scratch decks with a 20 ps edge on tdc_dither and its midpoint at a set time after the ref_clk crossing:

| midpoint after ref_clk | tt | ss |
|---|---|---|
| 6 ps | | sample clock 2.9 ps early |
| 9 ps | 0.49 ps early | |
| 16 ps | | 0.62 ps early |
| 19 ps | within 0.01 ps | |
| 36 ps | within 0.01 ps | within 0.01 ps |

The error is on the samples that were taken high, because the switch then lets go of the plate while ref_0 is still rising. A change while the reference is low lifts ref_0 to 0.19 V at tt and ss without reaching ref_1, which is where the retimed control now changes. The off plate settles in about 0.7 ns: a change 0.32 ns before a sample delayed its clock by 0.19 ps at tt and 0.41 ps at ss, and one 0.75 ns before left it within 0.01 ps. The sample decks therefore take one sample every 1.5 ns, so that the retimed control moves about 0.95 ns before the next sample.

## Results

The cell delay, the code at zero phase error and the dither step are measured by the tdc bench, which signoff runs at every corner. Its deck holds the TDC parent on the supply network of the other decks, with ref_clk from a ref_buffer behind a 1 kOhm source with 30 ps edges and div from a second ref_buffer driven the same way. One sample at zero lead is taken first and not read. The samplers come out of the supply ramp holding ones, and in a scratch deck at tt where all 16 switched at the first sample, its sample clock came 0.56 ps early, so every deck now starts with the samplers holding a code near 8, as in operation. One div edge then rises and falls down the line while the reference is low, so every sampler is transparent, and the cell delay is the time from tap 0 to tap 15 over 15 cells at vdd/2. The spread is the slowest of those 15 cells against the mean of its edge. div and the reference then rise together at their sources twice, first with tdc_dither low and then high. Since the two drivers see the same load, the two pins cross within 1 ps (the bench fails otherwise, and it reads 0.000 ps). The retime flops take each code on the falling edge. tdc_dither moves 0.2 ns after a rising reference edge, once the sample clock has risen, and the TDC takes it on the falling edge 0.2 ns later.

The dither step is the delay from the ref_clk pin to the sample clock (xtdc.sample_clk at vdd/2) with tdc_dither high, less the same delay with it low. Because the load only delays the clock, the 8-to-9 step moves by the same amount. The step is judged against half the rising cell delay, the LSB, in the own row tdc_dither_step (magnitude at most 20%).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| cell delay, rise / fall | 10.03 / 10.59 ps | 14.54 / 14.87 ps | 7.35 / 7.85 ps | `signoff sim signoff/dhara.toml tdc --corner tt,ss,ff` at 33f6f9e (dither retimed) |
| cell delay, mean of rise and fall | 10.31 ps | 14.71 ps | 7.60 ps | same |
| slowest cell against the mean | 0.4% | 0.4% | 0.6% | same |
| code at zero phase error, tdc_dither low / high | 8 / 9 | 8 / 9 | 8 / 9 | same |
| dither step | 4.99 ps | 7.21 ps | 3.70 ps | same |
| half the rising cell delay | 5.02 ps | 7.27 ps | 3.68 ps | same |
| dither step error | -0.5% | -0.8% | +0.6% | same |
| CPU of the 1 ps deck (one thread) | 59.6 s | 57.7 s | 63.6 s | same, the three corners side by side beside other work at a load of about 6 to 8 on 8 cores |

The bench then finds the lead of div at which the code steps from 8 to 9 with tdc_dither low and with it high, which the loop model takes as its TDC thresholds (`tdc::find_threshold`, also run by the loop bench at its corner). Each sample deck holds the same drivers and TDC, takes the warm-up sample, runs div once down the line for the cell delay, and then takes one sample every 1.5 ns, each at its own lead and level. The first round reads eleven leads 2.5 ps apart from -10 to +15 ps with tdc_dither low in two decks, and one sample at zero lead with it high for the shift of the sample clock. The second round is one deck. It holds four low samples inside the gap between the last 8 and the first 9, and six high samples spread over the same gap moved down by the shift and widened by 1.5 ps on each side. The lead is read at the pins from the crossings, the codes of each level must not fall as the lead grows, and each level's step is the middle of its own gap. The decks take the 2.5 ps maximum step of the ring decks.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| step from 8 to 9, tdc_dither low, div leading by (gap) | 2.71 ps (0.51) | 6.73 ps (0.49) | 1.13 ps (0.33) | `signoff sim signoff/dhara.toml tdc --corner tt,ss,ff` at 33f6f9e |
| the same, tdc_dither high | -3.42 ps (1.12) | -0.20 ps (0.41) | -2.85 ps (1.13) | same |
| difference of the two steps | 6.13 ps | 6.94 ps | 3.98 ps | same |
| mean shift of the sample clock in the same decks | 4.95 ps | 7.21 ps | 3.51 ps | same |
| cell delay, rise, at 2.5 ps | 10.17 ps | 14.62 ps | 7.56 ps | same |
| CPU of the three decks | 182.0 s | 194.4 s | 182.6 s | same |

The difference of the two steps is a coarse reading of the dither step. At the 2.5 ps step the sample clock delays of one level spread over the three decks by 0.12 ps at tt, 0.18 ps at ss and 0.86 ps at ff (0.08 ps at ff at a 1 ps step), and a code near its step moves with them. At ff the 2.5 ps step also puts the sample clock 1.2 to 2.1 ps later than a 1 ps step does (73.1 to 74.0 against 71.9 ps from the ref_clk pin). At tt two of the decks rerun at 1 ps put the low step between 2.97 and 3.47 ps and the high one between -2.89 and -1.78 ps, which agrees with the 5.00 ps shift, where at 2.5 ps a high sample at -2.88 ps read 9. The shift of the sample clock is therefore the figure to use for the step, in the model as in the row, and the 1 ps deck gives it best. The off load should lower the low step by 0.84 ps at tt and 1.38 ps at ss. Against the decks of b1a905b it moved from 2.71 to 2.72 ps at tt and from 7.78 to 6.77 ps at ss, within the decks' scatter.

The sample decks hold 33.4 ns of simulated time at one sample a nanosecond, and 42.9 ns at one sample every 1.5 ns (12.3, 12.3 and 18.3 ns), which the retimed dither needs (Dither). Their CPU rose from 131 to 182 s at tt, 141 to 194 s at ss and 166 to 183 s at ff (the runs of 8509d1a and 33f6f9e above). The CPU figures come from the shell's times after each ngspice, not from ngspice's analysis time.

At tt the bench reads 10.31 ps, not the 9.43 ps on which the reset loop gains rest. That figure came from a phase sweep run outside signoff (rise 9.47 ps, fall 9.38 ps), and the gains have not been moved to the bench figure. The load of the samplers explains most of the gap. A copy of the bench deck run once at tt with the reference held high, so that every sampler master is closed, read 8.65 / 9.04 ps. The sweep's 9.43 ps lies between the open and the closed figures, but its deck is not in the project, so the state of its samplers could not be checked. The code depends only on how far the rising div edge has travelled before the sample clock rises, and the samplers are transparent over that time, so the TDC LSB is the bench's rising figure (10.03 ps at tt).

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
