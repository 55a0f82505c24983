# DCO

The DCO is a three-stage inverter ring on its own supply (vdd_dco), tuned by a switched-capacitor bank on every ring node. Each node carries 63 identical fine units (seven thermometer elements of 8 units, binary cells of 4, 2 and 1) and an 8-bit binary coarse bank. The code drivers run on vdd and buffer each code line once for the three bank copies. The ring runs only while enable_n is low. The parent is hand-written in spice/dco.sp and instantiates the five leaf schematics.

| port | direction | meaning |
|---|---|---|
| ring_out | out | ring node loaded by the dco_buffer |
| coarse_0 ... coarse_7 | in | binary band code, coarse_0 weighs one coarse LSB |
| fine_therm_0 ... fine_therm_6 | in | thermometer fine code, 8 LSB each |
| fine_bin_0 ... fine_bin_2 | in | binary fine code, 1, 2 and 4 LSB |
| enable_n | in | ring stopped while high, from the logic |
| vdd_dco | supply | ring supply |
| vdd, vss | supply | code drivers, bank ground |

A high code line adds capacitance, so code 0 everywhere is the fastest setting (Cmin). The bank cells take vdd_dco for their plate bias.

## Sizes

| cell | device | size | reason |
|---|---|---|---|
| dco_stage | header, pmos_lvt | 3240 fins, l=40n | twice the pull-up, so the ring is only lightly starved while it runs. Stage 0's header takes header_gate and stops the ring. The other two have their gate on vss |
| dco_stage | pull-up and pull-down, lvt | 1620 fins each, l=40n | sets the ring's power and noise at 5.0 GHz (about 9.6 mW at ss) |
| dco_stage | node load | 650 fF | band 0 at fine 8 reaches 5.33 GHz at ss, 105 C with every wire load doubled |
| dco_fine_unit | capacitor, switch | 1.2 fF, 1 fin nmos_lvt | one fine LSB, 6 ps RC |
| dco_coarse_cell | capacitor | weight x 37 fF less (weight-1) x 0.15 fF | 31.5 fine LSB per weight, trimmed for the plate wire |
| dco_fine_unit | plate bias | 200 kOhm, 1 fin pmos_lvt to vdd_dco, gate on the unit's control | off plate held at vdd, settles in 0.3 ns, and wRC = 9 at 5 GHz so the unit still looks open |
| dco_coarse_cell | switch | 24 fins a weight, nmos_lvt | 8 ps RC at every weight |
| dco_coarse_cell | plate bias | 67.5 kOhm over the weight, a fin a weight of pmos_lvt | 2.5 ns at every weight; a smaller resistor loads the ring as a loss |
| code_driver | own inverters, lvt | 3 fins, then 12 fins (as INVx1 and INVx4) | one size for every line |
| dco_enable | own inverters, lvt, l=20n | 3 fins, then 12 fins | drives the header of stage 0 (3240 fins at l=40n), and the 12-fin pull-down holds it at vss while the ring runs |
| dco_enable | hold, nmos_lvt, gate on header_gate | 4 fins, l=20n | holds ring_out low against the leakage of the off header, and adds about 0.05 fF to ring_out |

## Junction areas

Every device carries junction areas and perimeters (asej, adej, psej, pdej) and source and drain overlaps (aseo, adeo, pseo, pdeo) by one rule, written by the xschem device symbols from the fin count. The width is 27 nm a fin (the card's fin pitch) and the diffusion is 25 nm on each side of the gate, so a device of n fins has n x 675e-18 m² and a perimeter of 2 x (n x 27 nm + 25 nm) on each side. The kit cells that the decks include take the same rule.

The kit's model cards set no junction parameters, so BSIM-CMG falls back on its built-in defaults (cjs 5e-4 F/m² and cjsws 5e-10 F/m), and the perimeter term dominates. These are not kit data. We take them as they are, because they give more capacitance than nfin alone, which puts no junction on a node at all, and the top end of the range is the binding side. A ring that reaches 5.0 GHz with the defaults has margin if the real junctions are smaller. The overlaps to the substrate through the buried oxide add almost nothing (0.005 fF on a 24-fin switch).

The junctions slowed the ring by about 15%. With the earlier 790 fF node load, band 0 at fine 8 read 4.768 GHz at ss, 105 C with every wire load doubled, under the 5.0 GHz top of the range. Most of the added capacitance sits in the drains of the off coarse switches. The bank still spans about 9:1 and about 80 bands were spare at the low end, so the fixed node load is the lever, and it came down from 790 to 650 fF. The drive and the coarse LSB are unchanged, so the node capacitance at 5.0 GHz, the ring's power there and the coarse step in fine LSB stay where they were.

| figure | 790 fF, no junctions | 790 fF, junctions | 650 fF, junctions | target |
|---|---|---|---|---|
| band 0, fine 8, ss, 105 C, wire loads doubled | not run | 4.768 GHz | 5.329 GHz | at least 5.25 GHz |
| band 0, fine 8, ss, 105 C | 5.679 GHz | not run | 5.420 GHz | at least 5.0 GHz |
| band 255, fine 55, ff, -20 C | 1.801 GHz | 1.785 GHz | 1.810 GHz | at most 2.25 GHz |
| band 0, fine 0, ff, -20 C (fastest trial of the search) | 13.93 GHz | not run | 12.81 GHz | |

The ring's power and noise at 5.0 GHz moved little, as expected from an unchanged drive. The figures are the model bench's jitter estimate at the band that serves 5.0 GHz at fine 32, before (790 fF, no junctions, Jitter notes, Results, runs 11ecc5d and 8b55412) and after (650 fF with junctions, `signoff sim signoff/dhara.toml model --corner tt,ss,ff` at 155a6f1). The free ring's phase noise is an estimate from the impulse sensitivity and .noise.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring power from vdd_dco | 15.82 mW | 15.71 mW | 9.60 mW | 9.38 mW | 25.71 mW | 25.53 mW |
| free ring at 1 MHz | -101.2 dBc/Hz | -101.5 dBc/Hz | -99.2 dBc/Hz | -99.5 dBc/Hz | -104.2 dBc/Hz | -104.0 dBc/Hz |
| figure of merit at 1 MHz | 163.3 dB | 163.5 dB | 163.3 dB | 164.0 dB | 164.1 dB | 164.1 dB |

The two columns with junctions are `make dco-ends` runs, on commit 1e314e7 for 790 fF and 651ca00 for 650 fF, and the column without junctions is the dco bench of the clean-clone CI run of d2259ab. `make dco-ends CORNER=ss WIRE_SCALE=2` repeats the top-end check with every wire load doubled. It is a make target and not a CI row, since the sign-off corners keep the stated wire loads.

## Enable and start-up

Only stage 0 is switched. Its header takes header_gate, which dco_enable buffers from enable_n on vdd, as the code drivers do. The headers of stages 1 and 2 have their gate on vss, so that every stage keeps the same device and the stage delays stay matched. dco_enable also holds ring_out low while the ring is stopped.

| state | enable_n | header_gate | stage 0 | ring_out, ring_1, ring_2 | dco_clk, div_out | clk_out |
|---|---|---|---|---|---|---|
| running | low | vss | on, light starving | oscillate | clock | follows clk_enable |
| stopped | high | vdd | header off, hold on | low, high, low | low | low, gate cleared |

- When enable_n rises, stage 0 loses its supply. Its pull-down still works, so ring_out falls at the next rising edge of ring_2, and the hold device keeps it low from then on against the leakage of the off header. Stages 1 and 2 stay powered and settle to ring_1 high and ring_2 low. No node is left floating, and the clock ends with a whole pulse.
- dco_buffer does not invert, so dco_clk and div_out sit low while the ring is stopped. div2_tspc sees its clock stopped low, and clk_gate, whose master is cleared by enable_n, holds clk_out low (Clock gate, Stopped clock).
- When enable_n falls, stage 0 gets its supply back with ring_2 low on its input, so ring_out rises at once and the ring starts with a whole edge. It never passes near its metastable point, so it starts by itself with no `.ic`.

A first cut switched all three headers from one header_gate and held ring_out with the same 4-fin device. At start-up at ff the three nodes rose together to about 0.33 V, the ring's metastable point, and the oscillation grew from there for about 0.8 ns. After the stop, ring_2 was left floating at 0.45 V. A second cut released stage 0 after the other two. It started cleanly, but at tt it stopped the ring with ring_out high, and the hold device, working against the 20 pF that band 511 puts on the node, brought it down by only 25 mV/ns. Switching stage 0 alone fixes both.

div2_tspc is dynamic. Its toggle node floats while the clock is stopped low, and after power-up it sat at 0.35 V in the run below while half stayed low. The divider therefore comes out of reset in an unknown phase. The loop does not depend on it, because the bypass deck places the closing edge on div itself.

### Run from reset at ff

The deck holds the DCO with its code drivers and dco_enable, dco_buffer, clk_gate, the dividers, the reference buffer, a tdc_cell as the load on div and on ref_clk, and the logic through d_cosim. It is built like the loop bench's bypass deck but has no register writes, so COARSE keeps its reset value (511) and FINE its reset value (32). The supply ramps from 0 V to vdd in 0.5 ns through the stated package and grid, and no node has an `.ic`. The reference runs at 250 MHz from 1 ns, rst_n rises at 0.75 ns and falls again at 17.31 ns. The run was made at ff (7nm_FF.pm, 0.735 V, -20 C, cap_scale 0.85) with trap, a 2.5 ps maximum step and reltol 1e-4, for 25 ns, in the scratch folder a scratch run, not kept. It took 309 s of CPU.

| figure | value |
|---|---|
| enable_n falls (third reference edge) | 9.043 ns |
| header_gate, 90 to 10% | 9.059 to 9.520 ns |
| ring_out, ring_1, ring_2 while stopped (1 to 9 ns) | 4 to 14 mV, 0.726 to 0.740 V, -5 to 5 mV |
| dco_clk and clk_out while stopped (1 to 9 ns) | -5 to 5 mV |
| clk_out during power-up (0 to 1 ns) | 59 mV at most |
| first rise of ring_out and of dco_clk after enable_n falls | 0.295 and 0.327 ns |
| first and later DCO periods (band 511) | 1.065 ns, then 1.058 to 1.059 ns |
| clk_out while the ring runs with clk_enable low (9.04 to 13.04 ns) | -12 to 15 mV |
| clk_enable rises | 13.043 ns |
| first clk_out rise | 14.681 ns, at the second rising edge of dco_clk after clk_enable |
| clk_out pulses | 503.6, 503.5, 504.0 ps high (dco_clk 502.0 to 503.1 ps) |
| enable_n rises and clk_enable falls (rst_n low) | 17.328 ns, 40 ps after a falling edge of dco_clk |
| ring_out, ring_1, ring_2 at 25 ns | 11 mV, 0.735 V, 0 V |
| clk_out from 17.33 to 25 ns | -14 to 8 mV |
| header_gate while the ring runs | -25 to 18 mV |

The ring starts within 0.33 ns of enable_n falling, and its first period is within 1% of the settled one. No clk_out pulse appears before clk_enable rises or after the reset, and every pulse passed is whole.

The same deck was run at tt (7nm_TT.pm, 0.70 V, 25 C) and ss (7nm_SS.pm, 0.665 V, 105 C, cap_scale 1.15) in scratch runs, not kept.

| figure | ff | tt | ss |
|---|---|---|---|
| header_gate, 90 to 10% | 0.46 ns | 0.43 ns | 0.50 ns |
| first rise of dco_clk after enable_n falls | 0.327 ns | 0.490 ns | 0.752 ns |
| first DCO period, settled period (band 511) | 1.065, 1.058 ns | 1.871, 1.855 ns | 3.230, 3.202 ns |
| dco_clk and clk_out while stopped (1 to 9 ns) | -5 to 5 mV | -9 to 5 mV | -14 to 12 mV |
| clk_out with the ring running and clk_enable low | -12 to 15 mV | -6 to 9 mV | -1 to 3 mV |
| dco_clk at enable_n rising | low, fell 40 ps before | high, rose 354 ps before | high, rose 1091 ps before |
| last clk_out pulse, earlier pulse | 504.0, 503.5 ps | 865.6, 866.6 ps | 1492.9 ps, none earlier |
| ring_out below 10% of vdd after enable_n rises | already low | 0.68 ns | 0.69 ns |
| ring_out, ring_1, ring_2 at 25 ns | 11 mV, 0.735 V, 0 V | 2 mV, 0.700 V, 0 V | 3 mV, 0.665 V, 0 V |
| CPU time | 309 s | 438 s | 348 s |

At tt and ss the reset came during a high phase of dco_clk. The gate had already taken that pulse, which ends on time, because ring_out falls through stage 0's pull-down and stage 0 loses only its pull-up. At ss the first pulse after clk_enable rose came only 1.1 ns before the reset, so it was the only one passed.

The loop bench's bypass deck at tt (below) also starts the ring through enable_n, with no `.ic`. There enable_n falls on the third reference edge at 3.5 ns, dco_clk stays below 13 mV up to then, and its first rise comes at 4.039 ns.

A second deck holds clk_gate and dco_buffer alone, with the master set high by `.ic` as a clock stopped before its last falling edge would leave it, clk_enable low, and the ring node a sine that starts low at 1.5 ns (5.0 GHz at tt and ss, 6.49 GHz at ff, scratch runs, not kept). With enable_n high until 1 ns, clk_out stays below 1 mV at every corner. With enable_n held low, the first clock pulse passes whole (0.75 V at ff, 0.71 V at tt, 0.67 V at ss).

### Stopped state at DC

A long reset ends in the DC state of the stopped ring. An operating point of the DCO with its code drivers (COARSE 511, FINE 32), dco_buffer, clk_gate and a div2_tspc, on ideal supplies with enable_n at vdd and clk_enable low (a scratch run, not kept), gives it at each corner. ngspice reached it through its transient operating point at ff and tt, after gmin and source stepping failed.

| figure | ff | tt | ss |
|---|---|---|---|
| ring_out, ring_1, ring_2 | 0.015 mV, 0.735 V, 0 V | 0.23 mV, 0.700 V, 0 V | 7.2 mV, 0.665 V, 0 V |
| dco_clk, clk_out | under 0.1 mV | under 0.1 mV | under 0.1 mV |
| toggle node and output (half) of div2_tspc | 0.219 V, 0 V | 0.416 V, 0.700 V | 0.633 V, 0.665 V |
| current from vdd_dco | 0.08 µA | 1.3 µA | 12.7 µA |

The hold device keeps ring_out within 7.2 mV of vss against the leakage of the off header at ss, 105 C. The toggle node of div2_tspc settles where its leakage balances, near mid-supply at tt, but half stays at a rail at every corner. How long the toggle node takes to get there was not run.

### Frequency with the enable

At tt, band 31, fine 32, the loop bench's search deck (15 ns, read from 5 ns over 49 whole cycles, enable_n from a 0 V source through 1 kOhm, reltol 1e-4, a scratch run, not kept) ran at 5.038372 GHz with the enable against 5.029811 GHz with the cells before it (every header gate on vss, no dco_enable, clk_gate without Nn16). The enable moves the ring by +8.56 MHz (+1702 ppm), about 3.6 fine steps, which the band search takes up.

The shift comes from header_gate. The rail of stage 0 dips while the stage pulls up, and the header's own gate capacitance couples the dip onto header_gate (-22 to 13 mV in the search deck), which makes the header stronger just when it conducts. The driver cannot hold the node against this at 5 GHz. With a 48-fin pull-down in place of 12 the ring still ran at 5.037638 GHz (+1556 ppm). The first cut, with one header_gate on all three stages, shifted the ring by only +201 ppm, because the three dips cancel on a shared net.

The dco_spread bench at tt (`signoff sim signoff/dhara.toml dco_spread --corner tt`, every code low, ideal supplies) gave 9.1108 GHz and 18.566 mW with the enable, and the same deck on the cells before it 9.1008 GHz and 18.570 mW (scratch runs, not kept), so the shift at Cmin is +1098 ppm.

### Loop bench at tt

`signoff sim signoff/dhara.toml loop --corner tt` was run with these decks (a scratch run, not kept) and stopped after its transistor run, while the settling run was still going. The search chose band 31 and fine 48 (fine step 2.3882 MHz, `fine_step_memory_pct` 1.2). The bypass deck counted 20 DCO edges in each of its two div periods and gave -105.4 and -209.1 ppm over them (`bypass_freq_error_ppm` -157.3). The transistor run passed its checks (`check_locked` 1): TDC codes 12 down to 8, 20 DCO edges in every div period, the first correction moved the fine code from 48 to 50, and the div-to-reference error fell from 37.0 to 1.9 ps (`check_run_freq_error_ppm` -1028.2, CPU 2798 s). The settling run, and with it the lock figures, was not run to the end.

### Not run

The transient of a reset of microseconds on the way to the DC state above, the ring's supply pushing with header_gate driven, and the loop bench's settling run at tt and the whole bench at ff and ss.

## Off plates

An off cell is a capacitor from the ring node to a plate whose switch is open. At first that plate floated. It was held only by the capacitor and by the off switch, which conducts on the negative swing of the plate until the plate has pumped itself up to about 0.3 V, and leakage then pulls it back. The plate and the ring's mean level settled together over tens of ns, and with 17.8 pF of off coarse capacitor on each node at band 29 a small fraction of that conducting moved the frequency a lot. The DCO was a ring with memory.

Every off plate is now pulled to vdd_dco through a resistor and a small pmos whose gate is the cell's own control line, so the off plate sits at vdd and swings about it, and the switch never conducts. When the cell is on, the pmos is off and the switch holds the plate at vss, so the bias draws no current. The resistor sets how fast a plate settles after the cell turns off, against the loss that an off cell puts on the node. For a fine unit 200 kOhm gives 0.3 ns. For a coarse cell 67.5 kOhm over the weight gives 2.5 ns at every weight. At band 29 the ring drew 22.88 mA with it against 22.73 mA with 135 kOhm, and ran 2.5% faster (5.188 against 5.064 GHz at fine 32), because the smaller resistor shunts more of the off switch's drain capacitance.

We ran the DCO with its code drivers and dco_buffer on the stated supply network at tt in run-folder decks (trap, 2.5 ps maximum step, reltol 1e-4, band 29 unless stated), with frequencies over 2 ns windows:

| case | before | after |
|---|---|---|
| drift from 4 to 40 ns after a start (floating plates, uic) | 4.9567 to 4.9501 GHz, the mean plate level still rising (0.13 to 0.18 V) | |
| plates held, start from an operating point with the ring held at 0.35, 0.65, 0.5 vdd | | 5.1922 GHz at 2 to 4 ns, 5.1888 at 8 to 10, 5.1883 at 18 to 20 |
| fine 40 to 32 at 10 ns (24 units off), against a run held at 32 | | 5.188664 against 5.188566 GHz over 10 to 12 ns, 0.1 MHz (4% of a 2.6 MHz step) |
| fine 32 to 40 at 10 ns (24 units on) | | 5.1680 GHz over 12 to 14 ns, 0.13 MHz from its final value |
| COARSE 511 to 29 at 6 ns (most of the bank off) | | 5.2917 GHz at 8 to 10 ns, then 5.2417, 5.2153, 5.2018, 5.1951, 5.1917, 5.1900, 5.1892 (22 to 24 ns) |

A fine step settles within one reference cycle. A coarse cell switched off leaves its plate low at first, and the DCO then runs fast, by 2% when most of the bank turns off at once, with a time constant of 2.9 ns. A band walk in lock switches at most a few cells, and its transient is smaller in proportion. The loop bench prints `fine_step_memory_pct` at every corner (a thermometer element switched off, read from one reference cycle after the step against a run held at the new code).

Note that the off plate now swings about vdd, so the switch sees up to about 1.05 V from drain to gate for part of the cycle at a coarse cell, where the coupling is nearly whole.

The plates are biased from vdd_dco, so a ripple there moves them too. With the 2.9 ns time constant this adds to the ring's supply pushing below about 55 MHz.

## Benches

The DCO benches run the DCO with its code drivers, the dco_buffer and a closed clk_gate as load on the loop's supply network (package, grid and decoupling), with every code line driven from a source through 1 kOhm. The logic's 250 MHz pulse load is left out, because its ripple would move each reading by an amount that depends on where the window falls. Decks use trap at a 4 ps maximum step and reltol 1e-3 (scripts/dco.tcl writes them, benches/dco.tcl runs them).

### Reading a frequency

Each deck holds one band. It starts from an operating point with the ring nodes held at 0.444, 0.40 and 0.49 of vdd and released at the start, and it can step the fine code in sequence with 20 ps edges at the sources. A reading is taken after 1.5 ns from the start or 0.8 ns after a fine step, and its frequency is the slope of a least-squares line through every rising crossing of dco_clk at vdd/2. Its window must hold the number of cycles that its figure needs, and is sized for one cycle more at an estimate of the frequency. A window that holds fewer fails the run.

| reading | serves | cycles | settle before the window |
|---|---|---|---|
| band 0, fine 0 | f_high_ghz | 20 | 1.5 ns from the start |
| band 0, fine 8 | f_high_fine8_ghz, the margin of the high range row | 8 | 0.8 ns after the fine step |
| band 0, fine 63 | first guess of the serving bands | 8 | 0.8 ns after the fine step |
| band 255, fine 63 | f_low_ghz | 4 | 1.5 ns and one period at the estimate from the start |
| band 255, fine 55 | f_low_fine55_ghz, the margin of the low range row | 4 | 0.8 ns after the fine step |
| carry bands c at fine 0 and 63, c+1 at fine 0 | overlap_min_pct, coarse steps | 12 | 1.5 ns from the start, 0.8 ns after a fine step |
| step case, four decks | step_fine_pct, step_coarse_pct, coarse_plate_tau_ns | 12, 40, 20 and 4 | see Step case |
| top and bottom bands, four codes each | fine_step_max_mhz, fine_step_min_mhz | 20 | three plate time constants from the start, 0.8 ns after a fine step |
| dco_mismatch, bands 0, 32 and 128 at fine 63 | band that holds 5.0 GHz | 8 | 1.5 ns from the start |
| dco_mismatch, one deck a seed, four codes | fine_step_min_mhz | 20 | three plate time constants from the start (8.7 ns at tt), 0.8 ns after a fine step |

The cycle counts come from the tt run at commit f47f9ec, whose windows were read again with only their first N cycles. A shorter window of the same deck reads what a shorter deck would, since nothing after the window acts on it.

- The last band at fine 63 switches no plate, and only the ring's own start remains. On the 9-bit bank (band 511) its first period after the release ran 7 to 8% short (1627 against 1749 ps at -20 C, 1831 against 1994 ps at 105 C), and every later period held within 0.01% (1748.80 to 1748.91 ps, 1994.17 to 1994.29 ps). The bench therefore waits one period more, and 4 cycles then read within 5 ppm of the 22 cycles read before, against a margin of 77% to the 2.5 GHz row. In the runs after, the first period ran 6% short at ss and 8% at ff, the second came within 0.03% at ff and 0.01% at ss, and the window began after it at every corner and temperature.
- At the carries 12 cycles read the overlap within 0.01 of a point (carry 31) and 0.3 of a point (carry 63) of 20 cycles at -20 C. A carry's readings are thus good to about 50 ppm, a few tenths of a percent of the fine range.
- The fine steps need their 20 cycles. With 12 the steps of the top bands (34 at -20 C, 25 at 105 C) moved by 0.04 to 0.10 MHz, and those of band 86 at 105 C by 0.06 MHz (8%). Even 16 cycles still moved the step from 0 to 1 in band 34 by 0.11 MHz. A step over 20 cycles is resolved to about 0.1 MHz (4%) at the top band and about 0.05 MHz at the bottom band.
- The crossings wander about the fitted line by about 0.1 ps at 4 ps and reltol 1e-3. Part of this repeats every few cycles as the edges walk over the time grid (every 7 cycles in band 34), and part is slower, over 10 to 25 cycles. A window must span several of these, and the error of a reading falls steeply with its length.
- The start settle is 1.5 ns for the band ends and the carries. After the release the periods of band 34 (-20 C) held within 0.3 ps of 193.6 ps from 0.45 ns on, and those of band 0 within 0.4 ps of 107.3 ps from 1.1 ns on.
- The decks that read fine steps wait three coarse plate time constants after the start instead (see Settle before the fine windows).

The presets, the settle after a fine step and the time step were set as follows.

- The running ring keeps every node at a mean of 0.444 vdd (tt, band 30). With the loop's presets of 0.45, 0.55 and 0.5 the off coarse plates started displaced and the ring drifted by 1000 ppm over 20 ns (5.1899 GHz at 2 to 4 ns, 5.1844 GHz at 18 to 20 ns). With 0.444 at ring_out and the other two nodes placed either side of it, the 2 ns windows from 1 ns to 12 ns read 5.1842 to 5.1847 GHz.
- A fine plate settles with 0.3 ns. From that time constant alone, 0.8 ns would leave under 2% of one LSB in a 4 ns window when 15 units switch. The step case and the check in Settle before the fine windows compare a reading after a step with a deck held at the new code from its start.
- The crossings of dco_clk carry numerical jitter of about 0.2 ps at 4 ps and reltol 1e-3, and about 0.05 ps at 2 ps and 1e-4, against a fine step of about 0.1 ps in a 193 ps period. From the first and last crossing alone one step read 4% high in one run and 4% low in the other. The fitted line brings the two runs within 2%.
- A maximum step of 6 ps ran the ring 0.17% slow, and at 8, 10 and 20 ps trap (and gear at 20 ps) stopped with a time step too small at the package node, also in band 511 of the 9-bit bank, so every deck uses 4 ps.

Accuracy, checked on the same decks at 2 ps and reltol 1e-4 (tt, 25 C):

| reading | 4 ps, 1e-3 | 2 ps, 1e-4 |
|---|---|---|
| f(30, 0) | 5.1846 GHz | 5.1897 GHz |
| step 0 to 1, band 30 | 2.558 MHz | 2.596 MHz |
| step 7 to 8, band 30 | 2.547 MHz | 2.549 MHz |
| step 55 to 56, band 93 | 0.6485 MHz | 0.6454 MHz |
| CPU time, band 30 deck (22.4 ns) | 139 s | 236 s |

The bench's tolerance runs the ring 0.1% slow, which is far inside the margins of the band-end rows, and moves a fine step by 1.5% or less.

### Method of the dco bench

The bench measures at the corner and temperature that signoff gives it.

1. Band 0 at fine 0, 8 and 63, and band 255 at fine 63 and 55 in a deck beside it. Fine 0 of band 0 is the highest frequency (f_high_ghz), and fine 63 of band 255 the lowest (f_low_ghz). Fine 8 and fine 55 are the codes at which the range rows keep their margin (f_high_fine8_ghz, f_low_fine55_ghz).
2. A first guess of the bands that serve 2.5 to 5.0 GHz, taking the period linear from band 0 to 8 times its value at band 255. The guess is widened by a quarter of its span each way, and the two carries with the most bits switched inside it are chosen.
3. Each chosen carry c to c+1: band c at fine 0 and 63, band c+1 at fine 0. The overlap is (f(c+1, 0) - f(c, 63)) in percent of the fine range of band c, the faster and therefore larger of the two. The coarse step in fine LSB is printed with it. The step case runs at the first carry beside these decks.
4. The fastest band that holds 5.0 GHz and the slowest that holds 2.5 GHz, placed by interpolating the period at fine 63 between every band read so far. Fine 0 lies one fine range, about two bands, above fine 63, which is taken from the coarse steps of the carries. Each band is taken one further out, so that the steps read bound those of the band that holds the range end. The top band is read at fine 0, 1, 7 and 8, the bottom band at 55, 56, 62 and 63.

The method finds the worst case for these reasons:

- The band ends are monotonic in the codes, since every code line only adds capacitance.
- 1/f is nearly linear in the band above a few tens of bands (3.4 ps a band at tt), so a placement between measured bands lands within a band or two.
- The binary error of a carry grows with the number of bits that switch there, while the fine range is the same capacitance in every band. The carries with the most bits inside the serving bands are therefore where the overlap is smallest.
- A fine step scales with f squared, so the largest is at the top of the fastest serving band and the smallest at the bottom of the slowest. The segment boundaries next to them (7 to 8 and 55 to 56, where 15 units switch) are read as well, in case the thermometer and binary units differ.

The decks run in three rounds, two at a time unless DCO_SLOTS sets fewer: bands 0 and 255, then the four carry bands and the four decks of the step case, then the top and bottom bands. Each round uses the readings of the rounds before it. Band 255 needs none of them, so it runs beside band 0.

### Settle before the fine windows

The off coarse plates start near their running level, but not exactly on it, and they settle with the plate time constant. A fine window read inside that drift takes part of it into the step. At ss, -20 C (9-bit bank) band 0 drifted by +1.25 MHz between its first two readings, and the first step of the top band read low by as much (2.85 against 3.54 MHz, and 2.20 against 2.46 MHz at tt).

We chose to wait rather than reorder the readings. The drift decays, so an order that cancels it needs the same codes read more than once, which costs about as much as the wait. The top and bottom decks start their first window three plate time constants after the start, the larger of the corner's estimate (2.9 ns at tt times res_scale and cap_scale, so 8.7 ns at tt, 11.5 ns at ss and 6.3 ns at ff) and three times the constant fitted in the same run. The mismatch decks wait three times the estimate, since that bench runs no step case. After three time constants 5% of the drift is left, and between the first two windows about a tenth of that.

One step was checked against a held deck. In the run of `signoff sim signoff/dhara.toml dco --corner tt` at commit 01e771f (tt, -20 C, DCO_SLOTS=1), the top deck (band 34) read fine 1 at 5.214595 GHz over 13.783 to 18.066 ns, after fine 0 from 8.7 ns. A copy of that deck held at fine 1 from its start and read over the same window gave 5.214690 GHz (a scratch run, 83 s of CPU, not kept). The difference is -0.095 MHz, 4% of the step there and within the 0.1 MHz to which a step over 20 cycles is read.

### Step case

The step case shows how far a code change is settled one reference cycle later. It runs at the first carry c of the method (63 at tt and at ss, -20 C, 31 at ss, 105 C and 127 at ff), in four decks.

| deck | codes | windows |
|---|---|---|
| fine_stepped | band c, fine 16, then fine 8 (fine_therm_1 switched off) after 12 cycles | before the switch (12 cycles), and from 4 ns after it (40 cycles) |
| fine_held | band c, fine 8 from the start | the same two windows |
| coarse_stepped | fine 32, band c+1, then band c three plate time constants after the start | from 4 ns after the carry (20 cycles), and windows of 4 cycles back to back from 1.5 ns after the carry to four time constants |
| coarse_held | band c, fine 32 from the start | the same windows |

Each stepped deck is read against its held twin in the same windows, so the start drift is common to both and drops out. The carry turns off the highest cell that changes (weight 64 from band 64 to 63) with its plate at vss, which is the slow direction of a band walk, and turns on the lower cells, whose plates the switches pull down at once.

| figure | meaning |
|---|---|
| step_fine_pct | (f_stepped - f_held) from 4 ns after the fine switch, in percent of band c's fine step, which is read as (f_held - f_stepped)/8 before the switch |
| step_fine_abs_pct | magnitude of step_fine_pct, held to at most 10% by the dco_step_settle row |
| step_coarse_pct | (f_stepped - f_held) from 4 ns after the carry, in percent of band c's mean fine step, (f(c, 0) - f(c, 63))/63 from the carry deck, printed only |
| coarse_plate_tau_ns | time constant of A exp(-t/tau) fitted by least squares to the differences of the plate windows, t from the carry |

The fit starts 1.5 ns after the carry, because the upper code lines take up to about 1 ns to switch. The differences decay faster at first than later, so one time constant is an approximation, and the fit's rms is printed beside it.

### Method of the dco_mismatch bench

The mismatch bench runs at tt over the 16 fixed seeds of tests/cases/dco_mismatch_seeds.txt. It copies the cell netlists that signoff gives it and adds `delvtrand={agauss(0,0.015/sqrt(NFIN),1)}` to every device line, with the line's own fin count (an expression such as 24*weight in the coarse cell), so each of the DCO's devices draws its own threshold offset. Each seed's deck includes its own copy of signoff's header with the seed replaced. ngspice keeps the first `.option seed` it reads: with `seed=1` followed by `seed=11` the draws were those of seed 1.

- Band placement uses nominal devices: bands 0, 32 and 128 at fine 63 over 8 cycles, and the band that holds 5.0 GHz is placed between them.
- Each seed reads that band at fine 7, 8, 55 and 56, four decks at a time, from three plate time constants after the start.

A fine step and its error from a threshold offset both scale with f squared times a capacitance, so the sign of a step under mismatch is nearly the same in every band. The band that holds 5.0 GHz has the largest steps against the accuracy of a reading and the cheapest cycles. The thermometer boundaries are where the most units switch at once (8 on, 7 off), and the first and the last are read. The other five boundaries and the band that holds 2.5 GHz are not read under mismatch, since 16 seeds with more codes would not fit in 40 minutes of CPU.

A check on one device (tt, 25 C, nmos_lvt, 1 fin, 50 mV drain, gate voltage at 1 uA) read the threshold 30.0 mV lower with `delvtrand=0.03` than without it, so delvtrand lowers the threshold by its value. Two devices of 4 fins with the agauss draw (sigma 7.5 mV) read -2.6 and -16.2 mV at seed 11 and +8.2 and +7.3 mV at seed 23, so each instance draws its own offset and the seed changes the draws.

### Merged fine elements

In a deck without mismatch the units of one fine element are in parallel on the same control line, so they can be simulated as one equivalent cell. spice/dco.sp instantiates every thermometer element as dco_fine_x8, the binary cells of 4 and 2 units as dco_fine_x4 and dco_fine_x2, and the 1-unit cell as dco_fine_unit. Two files define the three element cells, and a deck includes one of them beside dco.sp:

| file | cells | used by |
|---|---|---|
| build/fine/dco_fine_merged.sp, generated | one equivalent cell for each count | the dco bench (with its sweep and range ends), the loop bench's search decks and whole deck, and the merged side of dco_merge |
| spice/dco_fine_units.sp | 8, 4 and 2 instances of dco_fine_unit | the dco_mismatch decks, the jitter bench, and the unit side of dco_merge |

`make all` writes the merged file with scripts/fine_merge.tcl from the unit's xschem netlist. Each capacitor and wire load is multiplied by the count, each resistor divided by it, and the nfin of each FinFET multiplied by it. Junction and overlap areas and perimeters (as, ad, ps, pd and the eo and ej sets of BSIM-CMG), if the unit ever carries them, are multiplied too, whether they are numbers or expressions of a parameter. The generator stops on any line or instance parameter that it cannot scale. A ring node then holds 10 fine cells and 20 devices in place of 63 cells and 126 devices.

A plain m=8 on the subcircuit line would not do the same, because the leaf's R and C lines carry m=1 and ngspice can drop m on a subcircuit line. The project puts no m= on its own subcircuits.

An earlier note kept the units in every deck that solves an operating point, because the loop bench's search deck at ff (band 74, fine 48, reltol 1e-4) had found none with the merged cells. That failure is not particular to the merged cells (Operating point at ff, below), and the dco bench and the search decks now take them too.

The mismatch decks must keep every unit, since each device draws its own delvtrand and a merged device would draw one offset for eight units. dco::deck therefore takes the units whenever a mismatch netlist is set, whatever else was chosen.

The merged cells follow the unit's xschem netlist only. A deck that takes them fails unless signoff's cell netlist includes that same file, so a unit netlist from elsewhere (a layout, for example) cannot be passed over unnoticed.

The dco_merge bench checks the equivalence at every corner. It runs the same DCO deck twice, unit by unit and merged, at the dco bench's step and tolerance (4 ps, reltol 1e-3). Each deck holds a band near 5.0 GHz at a fine code ending in binary 011 for 12 cycles and then the next code (ending in 100) for 12 more, so that every kind of element is read both on and off. The readings follow the dco bench (1.5 ns after the start, 0.8 ns after the step, fitted through every rising crossing). The bench prints the largest frequency difference (freq_diff_ppm), the largest offset between matching rising edges of dco_clk from 1.5 ns to the end (edge_diff_ps), the difference of the fine step (step_diff_pct) and the CPU ratio. The row dco_merge_frequency holds freq_diff_ppm to at most 20 ppm, well under a fine step (about 500 ppm) and the lock allowance (500 ppm). The CPU of each deck is the user time of its ngspice from the shell's times, written beside the log.

### Operating point at ff

At ff (7nm_FF, 0.735 V, -20 C, res_scale and cap_scale 0.85, reltol 1e-4) about one setting of the search deck in ten finds no operating point, whichever fine cells it takes. Dynamic gmin stepping stalls (at gmin = 5.72e-8 S for band 0, fine 48, merged), true gmin stepping, source stepping and the transient operating point fail, and every node goes to NaN, first at the package node. The kit's BSIM-CMG through OSDI does no voltage limiting, so nothing pulls back a Newton iterate that runs away. Which settings fail moves with any change of the starting point or the tolerance, so it is the Newton path and not the merged cells.

We ran the search deck of the clean-clone run of 3f8cf76 (its cells are those of this branch) at 43 settings, namely bands 0, 32, 128 and 70 to 76 at fine 16, 24, 32 and 48, and bands 0, 32 and 128 at fine 32 at reltol 1e-3, each for its operating point and 2 ns (scratch runs, not kept).

| start | no operating point |
|---|---|
| unit by unit | 9 of 43 (0/16, 32/32, 70/48, 71/24, 72/24, 73/16, 74/16, 76/16, 76/24) |
| merged | 4 of 43 (0/48, 32/16, 70/24, 74/24) |
| merged, bank levels as a nodeset | all four above converged, and 74/48 failed |
| merged, vntol 10 µV | 1 of 43 (76/16) |
| merged, bank levels and vntol 10 µV | 2 of 43 (128/32 at 1e-3, 75/16) |
| merged, clk_gate latch levels as a nodeset | 4 of 43 |
| merged, plates held by `.ic` in the operating point | 5 of the 16 run, stopped |

The search therefore solves a setting in stages. It runs first as it stands, and a deck that finds no operating point runs once more with `dco::nodeset`, the DC level of every plate and bias node, code line and driver stage for its code, which ngspice holds for a first solution and then releases. If that fails too, the deck runs once more with vntol at 10 µV, as every failed setting did before. The frequency is taken from the run that converged. The dco bench's decks, at reltol 1e-3, rerun a deck with no operating point with the same nodeset, which each deck carries as a comment.

A nodeset or vntol changes only the path to the operating point. Band 74 at fine 48 read 4.914509 GHz over 5 to 10 ns from a plain start and with vntol at 10 µV (scratch runs, not kept).

## Results

### dco bench with junction areas

`signoff sim -j 3 signoff/dhara.toml dco --corner tt,ss,ff` at commit 651ca00 (junction areas, 650 fF node load, DCO_SLOTS=1, one deck a run at a time):

| figure | tt, -20 C | tt, 105 C | ss, -20 C | ss, 105 C | ff, -20 C | ff, 105 C | limit |
|---|---|---|---|---|---|---|---|
| f_high_ghz (band 0, fine 0) | 9.0176 | 7.8640 | 6.1939 | 5.4473 | 12.8072 | 11.1045 | at least 5.0 |
| f_high_fine8_ghz | 8.9796 | 7.8313 | 6.1622 | 5.4203 | 12.7769 | 11.0681 | |
| f_low_ghz (band 255, fine 63) | 1.1049 | 0.9691 | 0.6824 | 0.6033 | 1.8084 | 1.5758 | at most 2.5 |
| f_low_fine55_ghz | 1.1058 | 0.9699 | 0.6829 | 0.6038 | 1.8098 | 1.5770 | |
| overlap_min_pct | 46.66 | 47.23 | 46.38 | 47.08 | 47.01 | 46.74 | at least 30 |
| fine_step_max_mhz | 2.3828 | 2.6868 | 3.5126 | 3.3110 | 1.5023 | 1.7278 | at most 5 |
| fine_step_min_mhz | 0.5731 | 0.6608 | 0.9064 | 1.0084 | 0.3411 | 0.3778 | at least 0 |
| bands read for 5.0 and 2.5 GHz | 32 and 99 | 23 and 84 | 7 and 52 | 2 and 44 | 71 and 178 | 57 and 152 | |
| step_fine_pct | -0.05 | -0.07 | 0.02 | 0.04 | 0.20 | 0.04 | at most 10 in magnitude |
| step_coarse_pct | 71.78 | 103.81 | 44.08 | 68.33 | 68.14 | 96.08 | |
| coarse_plate_tau_ns | 2.979 | 3.196 | 4.016 | 4.396 | 2.070 | 2.052 | |
| CPU time | 11.5 min | 12.4 min | 11.9 min | 12.5 min | 11.5 min | 11.5 min | |

Every row is met at every corner and both temperature ends. The coarse step reads 32.9 to 33.8 fine LSB at the carries, at most 54% of the fine range against the 70% allowed. The smallest margin is still f_high at ss, 105 C, 9% above the top of the range.


### dco bench, 8-bit bank

`signoff sim signoff/dhara.toml dco --corner tt,ss,ff -j 2` at commit 35011c0, with DCO_SLOTS=1, ran the six temperature runs two at a time, one deck each, on a machine shared with other work (a load of 6 to 10 on 8 cores). The CPU time of a run is the user time of its ngspice runs from the shell's times.

| figure | tt, -20 C | tt, 105 C | ss, -20 C | ss, 105 C | ff, -20 C | ff, 105 C | limit |
|---|---|---|---|---|---|---|---|
| f_high_ghz (band 0, fine 0) | 9.6190 | 8.3825 | 6.4933 | 5.7090 | 13.9275 | 12.0335 | at least 5.0 |
| f_high_fine8_ghz (band 0, fine 8) | 9.5743 | 8.3453 | 6.4585 | 5.6793 | 13.8501 | 11.9873 | 5.5 with the 10% margin |
| f_low_ghz (band 255, fine 63) | 1.0981 | 0.9632 | 0.6775 | 0.5990 | 1.8000 | 1.5682 | at most 2.5 |
| f_low_fine55_ghz (band 255, fine 55) | 1.0990 | 0.9639 | 0.6780 | 0.5995 | 1.8013 | 1.5695 | 2.25 with the 10% margin |
| overlap_min_pct | 47.85 (carry 63) | 48.49 (carry 63) | 47.02 (carry 63) | 48.03 (carry 31) | 48.38 (carry 127) | 48.81 (carry 63) | at least 30 |
| coarse steps at the carries, fine LSB | 32.85 (63), 32.74 (31) | 32.45 (63), 32.42 (31) | 33.37 (63), 33.23 (31) | 32.74 (31), 32.24 (15) | 32.52 (127), 32.43 (63) | 32.20 (127), 32.25 (63) |  |
| fine_step_max_mhz | 2.6430 (band 34, 7 to 8) | 2.8505 (band 26, 7 to 8) | 3.8314 (band 8, 7 to 8) | 3.6752 (band 3, 0 to 1) | 1.5489 (band 73, 7 to 8) | 1.8406 (band 60, 0 to 1) | at most 5 |
| fine_step_min_mhz | 0.5982 (band 100, 62 to 63) | 0.6602 (band 86, 55 to 56) | 0.9146 (band 54, 62 to 63) | 1.0444 (band 45, 62 to 63) | 0.3567 (band 179, 62 to 63) | 0.4160 (band 153, 62 to 63) | at least 0 |
| all four steps read, MHz | 2.4009, 2.6430, 0.6040, 0.5982 | 2.8392, 2.8505, 0.6602, 0.6649 | 3.8132, 3.8314, 0.9314, 0.9146 | 3.6752, 3.6256, 1.0505, 1.0444 | 1.5199, 1.5489, 0.3724, 0.3567 | 1.8406, 1.7964, 0.4222, 0.4160 |  |
| bands read for 5.0 and 2.5 GHz | 34 and 100 | 26 and 86 | 8 and 54 | 3 and 45 | 73 and 179 | 60 and 153 |  |
| first fine window after the start | 8.74 ns | 8.70 ns | 11.51 ns | 11.51 ns | 6.29 ns | 6.34 ns |  |
| step_fine_pct (band c, fine 16 to 8) | 0.63 | -0.12 | -0.08 | -0.09 | -0.71 | 0.10 | magnitude at most 10 |
| step_coarse_pct (band c+1 to c) | 104.54 | 144.65 | 164.76 | 83.66 | 90.75 | 125.05 |  |
| coarse_plate_tau_ns (fitted amplitude, rms) | 2.912 (+15.622, 0.1852 MHz) | 2.750 (+22.884, 0.0273 MHz) | 3.571 (+14.770, 0.0437 MHz) | 3.830 (+13.910, 0.1352 MHz) | 2.029 (+22.667, 0.1837 MHz) | 2.113 (+29.249, 0.1907 MHz) |  |
| band c, its fine step (8 to 16) and mean step, MHz | 63, 1.2225, 1.1998 | 63, 1.0922, 1.0780 | 63, 0.7694, 0.7558 | 31, 1.6323, 1.6030 | 127, 0.6641, 0.6616 | 127, 0.5882, 0.5856 |  |
| CPU time | 13.6 min | 15.0 min | 15.6 min | 13.9 min | 17.4 min | 14.4 min |  |

Every row is met at every corner and temperature end, and so is the new dco_step_settle row. The range rows keep their 10% margin at the codes the loop rests on: f(band 0, fine 8) reads 5.6793 GHz at ss, 105 C (13.6% above 5.0 GHz), and f(band 255, fine 55) reads 1.8013 GHz at ff, -20 C (28.0% below 2.5 GHz). The bank still spans far more than the range needs, with the coarse LSB unchanged.

Without bit 8 the ring runs 1.8 to 4.2% faster at band 0 (9.6190 against 9.3174 GHz at tt, -20 C, 5.7090 against 5.6081 GHz at ss, 105 C and 13.9275 against 13.3600 GHz at ff, -20 C), since its 18,432 switch fins no longer load the nodes. The bands read for 5.0 and 2.5 GHz are within one band of those of the 9-bit bank, and the overlaps and coarse steps stay where they were (47.0 to 48.8%, 32.2 to 33.4 fine LSB).

With the wait, the two steps of the top band agree within 2.5% at five of the six runs, for example at ss, -20 C (3.8132 and 3.8314 MHz, against 2.85 and 3.54 MHz on the 9-bit bank) and at tt, 105 C (2.8392 and 2.8505 MHz). At tt, -20 C they still differ by 10% (2.4009 and 2.6430 MHz, against 2.1989 and 2.4589 MHz before). The held deck of that check shares the start drift, so it cannot show whether a slower part of the drift remains there.

A thermometer element switched off is settled one reference cycle later to within 0.71% of a fine step at every corner and temperature end, which is at the resolution of the comparison. The carry is not. The cell that turns off (weight 64 at band 63, 32 at band 31 and 128 at band 127) leaves the ring fast by 14 to 29 MHz at the carry (9 to 50 fine steps of that band, by the fit), and 4 ns later it is still 0.84 to 1.65 fine steps fast. The fitted time constant follows the corner's res_scale*cap_scale (2.75 to 2.91 ns at tt, 3.57 to 3.83 ns at ss, 2.03 to 2.11 ns at ff). The plate windows at tt, 105 C fall by a factor of about two every 1.9 ns with a residual of 0.03 MHz, so one time constant describes the tail well there. At tt, -20 C the held readings scatter by about 0.5 MHz and the residual is 0.19 MHz.

The first fine window came 3 times the fitted time constant after the start where the fit gave more than the estimate (8.74 ns at tt, -20 C and 6.34 ns at ff, 105 C), and 3 times the estimate elsewhere. Two decks stopped once with a time step too small and ran again at 3.5 ps: band 255 at tt, 105 C, which moves only f_low_ghz, and the bottom band (179) at ff, -20 C, whose CPU time (332.6 s) includes both runs. The whole command took 46.7 minutes of wall time.

### dco bench, 9-bit bank

These runs were made before bit 8 was cut and before the fine decks waited for the plates. The figures come from `signoff sim signoff/dhara.toml dco --corner CORNER` with DCO_SLOTS=1, so that each of the two temperature runs of a corner held one deck at a time on a machine shared with other work. At tt the bench was run before the windows were sized by figure (commit f47f9ec) and after. The ss and ff corners were run after only.

| figure | tt, -20 C, before | after | tt, 105 C, before | after | limit |
|---|---|---|---|---|---|
| f_high_ghz (band 0, fine 0) | 9.3174 | 9.3174 | 8.1624 | 8.1624 | at least 5.0 |
| f_low_ghz (band 511, fine 63) | 0.5718 | 0.5718 | 0.5014 | 0.5014 | at most 2.5 |
| overlap_min_pct | 47.74 (carry 31) | 47.54 (carry 31) | 47.85 (carry 31) | 48.72 (carry 63) | at least 30 |
| coarse steps at carries 31 and 63, fine LSB | 32.93, 32.88 | 33.05, 32.86 | 32.85, 32.40 | 32.28, 32.30 | |
| fine_step_max_mhz | 2.4589 (band 34, 7 to 8) | 2.4589 (band 34, 7 to 8) | 3.1741 (band 25, 0 to 1) | 3.1806 (band 25, 0 to 1) | at most 5 |
| fine_step_min_mhz | 0.5746 (band 100, 55 to 56) | 0.5746 (band 100, 55 to 56) | 0.6923 (band 86, 62 to 63) | 0.7008 (band 86, 62 to 63) | at least 0 |
| other steps | 2.1989 (34, 0 to 1), 0.5973 (100, 62 to 63) | the same | 2.7818 (25, 7 to 8), 0.8169 (86, 55 to 56) | 2.7689, 0.8169 | |
| bands read for 5.0 and 2.5 GHz | 34 and 100 | 34 and 100 | 25 and 86 | 25 and 86 | |
| CPU time | 14.1 min | 9.6 min | 14.8 min | 8.3 min | |

The band ends read the same to four places. The deck of band 0 is unchanged up to the end of the fine 0 window, and band 511 read 0.571806 and 0.501446 GHz over 4 cycles against 0.571805 and 0.501448 GHz over 22. The fine decks at -20 C are the same decks as before and read the same steps. At 105 C their windows were sized on slightly different readings of the carries, and the steps moved by 0.006 to 0.013 MHz, well inside their resolution. At -20 C the overlap at carry 31 moved by 0.2 of a point, inside the 0.3 of a point that 12 cycles allow.

The change of the overlap at 105 C does not come from the windows. In the run before, the deck of band 31 stopped with a time step too small and ran again at 3.5 ps, and it read 230 ppm faster at fine 0 and 250 ppm faster at fine 63 than the deck after, which ran at 4 ps. With the band 31 readings of the run after, the readings of band 32 before give 48.6% at carry 31. An overlap whose three readings come from different maximum steps is therefore off by about a point.

| deck | simulated, before | after | CPU at -20 C, before | after | CPU at 105 C, before | after |
|---|---|---|---|---|---|---|
| band 0, fine 0 and 63 | 8.48 ns | 6.71 ns | 102.1 s | 49.9 s | 65.3 s | 30.0 s |
| band 511, fine 63 | 42.07 and 47.81 ns | 15.62 ns | 211.9 s | 47.3 s | 230.6 s | 48.3 s |
| band 31, fine 0 and 63 | 12.05 and 13.42 ns | 8.34 and 9.18 ns | 57.1 s | 49.7 s | 143.3 s, two runs | 42.7 s |
| band 32, fine 0 | 6.38 and 7.06 ns | 4.52 and 4.94 ns | 51.9 s | 35.1 s | 31.0 s | 23.5 s |
| band 63, fine 0 and 63 | 16.61 and 18.61 ns | 11.16 and 12.40 ns | 83.5 s | 42.5 s | 93.6 s | 46.1 s |
| band 64, fine 0 | 8.65 and 9.66 ns | 5.93 and 6.55 ns | 46.6 s | 31.5 s | 47.3 s | 25.8 s |
| top band (34, 25), four codes | 21.19 and 21.00 ns | 21.19 and 21.01 ns | 116.7 s | 117.2 s | 120.2 s | 107.1 s |
| bottom band (100, 86), four codes | 39.22 and 39.33 ns | 39.22 and 39.33 ns | 178.9 s | 203.2 s | 156.9 s | 177.5 s |
| run | 154.7 and 165.4 ns | 112.7 and 115.7 ns | 14.1 min | 9.6 min | 14.8 min | 8.3 min |

Where two simulated times are given, the first is at -20 C and the second at 105 C. The simulated time of a run fell by 27 to 30%. The same fine decks cost up to 14% more or 11% less from one run to the other as the load of the machine changed, so CPU times from different runs compare to about 15%. Band 511 now costs 48 s in place of 212 to 231 s. The top and bottom bands, whose windows are unchanged, now take 56% of a run, the bottom band alone 35%. The two temperature runs took 17 minutes of wall time side by side before, and 10.5 minutes after.

The ss and ff corners, run after only:

| figure | ss, -20 C | ss, 105 C | ff, -20 C | ff, 105 C | limit |
|---|---|---|---|---|---|
| f_high_ghz (band 0, fine 0) | 6.3403 | 5.6081 | 13.3600 | 11.6320 | at least 5.0 |
| f_low_ghz (band 511, fine 63) | 0.3535 | 0.3120 | 0.9434 | 0.8214 | at most 2.5 |
| overlap_min_pct | 46.93 (carry 63) | 47.88 (carry 31) | 47.97 (carry 127) | 48.73 (carry 127) | at least 30 |
| coarse steps at the carries, fine LSB | 33.30 (31), 33.43 (63) | 32.14 (15), 32.84 (31) | 32.63 (63), 32.78 (127) | 32.20 (63), 32.30 (127) | |
| fine_step_max_mhz | 3.5398 (band 8, 7 to 8) | 3.4663 (band 3, 7 to 8) | 1.4477 (band 73, 7 to 8) | 1.8981 (band 60, 0 to 1) | at most 5 |
| fine_step_min_mhz | 0.7904 (band 54, 55 to 56) | 1.0291 (band 45, 62 to 63) | 0.3623 (band 179, 55 to 56) | 0.4186 (band 154, 62 to 63) | at least 0 |
| bands read for 5.0 and 2.5 GHz | 8 and 54 | 3 and 45 | 73 and 179 | 60 and 154 | |
| CPU time | 11.2 min | 11.6 min | 10.5 min | 10.1 min | |

Every row is met at every corner and temperature end. The smallest margin is that of f_high at ss, 105 C, where band 0 reaches 5.6081 GHz at fine 0, 12% above the top of the range. The ss run of commit fcb4182, made before the bench's decks took enable_n and with 20-cycle windows throughout, read the band ends within 0.2%, the overlaps within 0.35 of a point and the steps within 0.7% of these. At ss, 105 C the deck of band 31 stopped once with a time step too small and ran again at 3.5 ps, and its CPU time includes both runs. The ss and ff runs each took about 12 minutes of wall time for their two temperatures side by side.

A direct run of the bench at 25 C (commit 7cfc3cd, two decks at a time, 13.1 minutes of CPU, readings from the first and last crossing) read f_high 8.7633 GHz, f_low 0.5379 GHz, an overlap of 48.1% at carry 63 (coarse steps of 32.60 and 32.70 LSB at carries 31 and 63), and placed 5.0 and 2.5 GHz in bands 30 and 93. Its fine decks, read again with the fitted line, gave 2.558 and 2.547 MHz (band 30, 0 to 1 and 7 to 8) and 0.6485 and 0.6354 MHz (band 93, 55 to 56 and 62 to 63).

The steps within one band differ by more than their f squared scaling would give at the two temperature ends. At -20 C the step from 7 to 8 in band 34 read 2.46 MHz against 2.20 MHz from 0 to 1, and at 105 C the step from 0 to 1 in band 25 read 3.18 MHz against 2.77 MHz from 7 to 8, and 55 to 56 in band 86 read 0.82 MHz against 0.70 MHz from 62 to 63. At ss the same pattern appears (band 8 at -20 C: 3.54 MHz from 7 to 8 against 2.85 MHz from 0 to 1; band 45 at 105 C: 1.27 MHz from 55 to 56 against 1.03 MHz from 62 to 63). These differences are two to four times the resolution of a step over 20 cycles. The check of accuracy against 2 ps and reltol 1e-4 above was made at 25 C only. Both rows keep a wide margin against this spread.

The CPU time of a run is the sum of ngspice's analysis time over its decks. A run of the bench at tt, -20 C outside signoff, with two decks at a time as in CI, took 7.2 minutes of wall time and 12.6 minutes of CPU, against 9.6 minutes with one deck at a time, and read the same figures. Under load a CI run takes about 2.5 times the wall time of each deck, about 18 minutes. The clean-clone CI run of fad9733, stopped after 25 minutes, had dco runs of the earlier windows (about 14 minutes of CPU) still going after 22, with eight bench runs and their own decks side by side, so the signoff time-out of the bench is 40 minutes. The round of the fine bands is the longest, and the bottom band alone took 3.6 of the 7.2 minutes.

![Tuning curve](dco_tuning.png)

The tuning curve shows every reading of the four runs at tt and ss, drawn by `python3 scripts/plot_dco.py doc/dco_tuning.png LABEL=LOG ...` from the bench logs.

### dco_mismatch bench

`signoff sim signoff/dhara.toml dco_mismatch --corner tt` at commit cf798c4 (DCO_SLOTS=2, two decks at a time) placed 5.0 GHz in band 31 from nominal readings at fine 63 (8.4493, 4.8760 and 1.9210 GHz in bands 0, 32 and 128).

| figure | value | limit |
|---|---|---|
| fine_step_min_mhz, 16 seeds | 2.2688 (seed 79, 55 to 56) | at least 0 |
| step 55 to 56 over the seeds | 2.2688 to 2.4045 MHz | |
| step 7 to 8 over the seeds | 2.4386 to 2.6567 MHz | |
| CPU time | 48.3 min, wall 24 min | |

The threshold offsets move a boundary step by a few percent, about as much as the accuracy of a reading, and no step comes near zero. The run took 48.3 minutes of CPU against the 40 planned, on a machine loaded by other runs.

The bench was run again after the placement readings were cut to 8 cycles (DCO_SLOTS=2). The nominal readings at fine 63 were 8.4618, 4.8843 and 1.9244 GHz in bands 0, 32 and 128, and 5.0 GHz was again placed in band 31.

| figure | value | limit |
|---|---|---|
| fine_step_min_mhz, 16 seeds | 2.2828 (seed 131, 7 to 8) | at least 0 |
| step 55 to 56 over the seeds | 2.2982 to 2.4257 MHz | |
| step 7 to 8 over the seeds | 2.2828 to 2.8050 MHz | |
| CPU time | 32.8 min, wall 17.5 min | |

The three placement decks took 2.8, 4.4 and 8.1 ns of simulated time and 75 s of CPU together, against about 4.6, 8.3 and 16.9 ns over 21 cycles. The seed decks are unchanged (four readings of 20 cycles, 21.4 ns, 103 to 146 s of CPU each). The readings of a seed are not comparable with those of commit cf798c4, whose DCO had no dco_enable, so its netlist drew over another list of devices. The step of seed 79 from 55 to 56, for example, read 2.2688 MHz there and 2.4257 MHz here. With two decks at a time a loaded CI machine would take about 2.5 times the 17.5 minutes, 44 minutes, so the time-out of the bench is 75 minutes.

The bench was run on the 8-bit bank with the wait of three plate time constants (`signoff sim signoff/dhara.toml dco_mismatch --corner tt` at commit 35011c0, DCO_SLOTS=2). The placement readings put 5.0 GHz in band 31 again, and every seed deck started its first window at 8.7 ns.

| figure | value | limit |
|---|---|---|
| fine_step_min_mhz, 16 seeds | 2.3733 (seed 151, 55 to 56) | at least 0 |
| step 55 to 56 over the seeds | 2.3733 to 2.5547 MHz | |
| step 7 to 8 over the seeds | 2.5546 to 2.6526 MHz | |
| CPU time | 32.7 min, wall 17.0 min | |

The seeds now spread the step from 7 to 8 by 3.8% in place of 20%, so most of the spread before came from the drift after the start. The seed decks ran 28.5 ns each and took 95 to 140 s of CPU.

### dco_merge bench

`signoff sim signoff/dhara.toml dco_merge --corner CORNER` at commit 790536e, one corner at a time, two decks side by side:

| corner | band, codes | units | merged | difference | edge_diff_ps | step, units and merged | CPU, units and merged |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 31, 43 and 44 | 5.007538, 5.005150 GHz | 5.007534, 5.005155 GHz | -0.76, +1.08 ppm | 0.011 | 2.3882, 2.3790 MHz | 31.5, 9.1 s |
| ss, 105 C | 5, 27 and 28 | 4.994711, 4.991438 GHz | 4.994708, 4.991438 GHz | -0.61, -0.14 ppm | 0.007 | 3.2725, 3.2701 MHz | 41.2, 10.5 s |
| ff, -20 C | 74, 43 and 44 | 5.001929, 5.001104 GHz | 5.001929, 5.001104 GHz | +0.00, +0.01 ppm | 0.000 | 0.8251, 0.8251 MHz | 38.3, 11.0 s |

The row is met at every corner, with freq_diff_ppm at most 1.08 ppm. The edges agree within 0.011 ps over 6 ns, and the step read from the two decks differs by 0.38% at most, a tenth of the 4% that a 20-cycle reading resolves. The merged deck takes 3.5 to 3.9 times less CPU. A run of the same commit before these (the same figures to every printed digit) took 28.0 and 10.7 s at tt, and each run took about 45 s of wall time, so the bench's time-out is 5 minutes. Runs at commit 2ee9bb0, which adds the check of the cell netlist, read the same figures at all three corners.

The tt decks were also run once at 2.5 ps and reltol 1e-4, the whole loop deck's settings (a scratch copy of the bench, not kept). Merged against units read -0.39 and -0.06 ppm, the edges agreed within 0.012 ps, the step read 2.4081 and 2.4064 MHz, and the decks took 56.6 and 21.4 s of CPU.

### dco bench with the merged cells

`signoff sim -j 1 signoff/dhara.toml dco --corner tt` at commit 790536e ran the two temperature ends one after the other, each with two decks side by side, in 190 s of wall time. CPU is the sum of the ngspice user times of a run's decks. The earlier figures are the unit-by-unit run after the windows were sized (table above), whose CPU is ngspice's analysis time with one deck at a time on a shared machine, so part of the difference is the load.

| figure | -20 C, units | merged | 105 C, units | merged |
|---|---|---|---|---|
| f_high_ghz | 9.3174 | 9.3174 | 8.1624 | 8.1624 |
| f_low_ghz | 0.5718 | 0.5718 | 0.5014 | 0.5014 |
| overlap_min_pct | 47.54 (carry 31) | 47.54 (carry 31) | 48.72 (carry 63) | 48.72 (carry 63) |
| fine_step_max_mhz | 2.4589 (band 34) | 2.4584 (band 34) | 3.1806 (band 25) | 3.1807 (band 25) |
| fine_step_min_mhz | 0.5746 (band 100) | 0.5743 (band 100) | 0.7008 (band 86) | 0.7009 (band 86) |
| top band deck | 117.2 s | 30.8 s | 107.1 s | 23.9 s |
| bottom band deck | 203.2 s | 41.4 s | 177.5 s | 45.3 s |
| run | 9.6 min | 2.6 min | 8.3 min | 2.6 min |

Every figure reads within 0.0005 MHz or the last printed digit of the run unit by unit, and the same bands are chosen. A run at tt now takes 2.6 minutes of CPU at each temperature end. The bench's own cpu_minutes figure still sums ngspice's analysis time, which read 2.7 and 2.6 minutes here on a lightly loaded machine.

These dco bench figures are of the 9-bit bank, before the wait of three plate time constants. The equivalence at 2.5 ps and reltol 1e-4 was checked at tt only.

### dco bench with the merged cells, 8-bit bank

The dco bench took the units again after the search failure at ff (Operating point at ff), and now takes the merged cells once more. `nice -n 10 signoff sim -j 1 signoff/dhara.toml dco --corner CORNER --out build/signoff/dco_CORNER_merged` at commit 011dfb3 ran one temperature end at a time, with two decks at a time at tt and one (DCO_SLOTS=1) at ss and ff, on a machine loaded to about 8. The units column is the clean-clone run of 3f8cf76. CPU is the sum of the .cpu records in the run folders. A deck that stops and runs again keeps only its last record there, so where a deck ran twice the bench's own cpu_minutes is given in parentheses.

| corner | CPU, units | CPU, merged | figures that moved |
|---|---|---|---|
| tt, -20 C | 12.2 min | 3.3 min | f_high_ghz 9.0176 to 9.0178, f_high_fine8_ghz 8.9796 to 8.9801, fine_step_max_mhz 2.3828 to 2.4703, fine_step_min_mhz 0.5731 to 0.5686 |
| tt, 105 C | 11.8 min (13.5) | 3.2 min | fine_step_max_mhz 2.6868 to 2.6870, fine_step_min_mhz 0.6608 to 0.6639 |
| ss, -20 C | 13.0 min | 4.1 min | fine_step_max_mhz 3.5313 to 3.5296, fine_step_min_mhz 0.9052 to 0.9062, coarse_plate_tau_ns 4.017 to 4.018 |
| ss, 105 C | 12.7 min | 3.7 min | fine_step_max_mhz 3.3110 to 3.3111 |
| ff, -20 C | 11.0 min | 3.6 min (3.8) | f_high_ghz 12.8075 to 12.8226, f_high_fine8_ghz 12.7775 to 12.7782, overlap_min_pct 47.02 to 46.27, fine_step_max_mhz 1.5023 to 1.5031, fine_step_min_mhz 0.3411 to 0.3469, step_coarse_pct 68.15 to 67.93 |
| ff, 105 C | 10.9 min (11.7) | 3.5 min (3.7) | f_high_fine8_ghz 11.0669 to 11.0668, fine_step_max_mhz 1.7278 to 1.7279 |

Every other figure, and every band the bench chose (band_top, band_bottom, step_band), is the same, and every row is met. Over the six runs the bench took 72.4 minutes of CPU unit by unit and 21.6 merged.

Of the 113 settings (band and fine code) read in both runs, 91 agree within 1 ppm and 100 within 6 ppm. The others are of three kinds.

- Decks that ran at 4 ps in one run and again at 3.5 ps in the other, after a time step too small: band 255 at tt, -20 C (-24 ppm), band 84 at tt, 105 C (-59 to -70 ppm, which moves fine_step_min_mhz by 0.5%), and the carry deck of band 127 at ff, -20 C (+114 and +146 ppm, which moves overlap_min_pct by 0.75 points). The DCO notes give about 240 ppm for this.
- Band 0 near 9 GHz and above, where a 4 ps step is 20 to 28 steps a cycle: +21, -9 and +57 ppm at fine 0, 63 and 8 at tt, -20 C, and +1176 and +53 ppm at fine 0 and 8 at ff, -20 C. Only f_high_ghz and f_high_fine8_ghz come from these decks, and both are more than twice the 5.0 GHz row.
- Band 32 at fine 7 at tt, -20 C, +14.6 ppm, which moves the step from 7 to 8 by 3.7%, inside the 4% that a 20-cycle reading resolves (Not yet run).

The merged and unit decks follow slightly different time steps, so each reading moves within its own numerical noise. The dco_merge bench compares the two in one deck at every corner and holds them within 20 ppm.

### Sweep

`make dco-sweep CORNER=tt FIRST=0 LAST=255 FINE_BANDS="30 93"` reads the band ends (fine 0 and 63) of every band from FIRST to LAST and all 64 fine codes in FINE_BANDS, each band in its own deck, and appends them to build/dco_sweep/CORNER/sweep.csv. A band already in the table is skipped, so a stopped sweep resumes. Only bands 29 to 32 were run, at tt and 25 C (`make dco-sweep CORNER=tt FIRST=29 LAST=32` at commit d111d9e, two decks at a time, 8.0 minutes of CPU and 4.3 minutes of wall time). No deck failed, and the overlaps from 29 to 30, 30 to 31 and 31 to 32 read 48.7%, 48.7% and 48.2%.

| band | f(fine 0) | f(fine 63) |
|---|---|---|
| 29 | 5.2675 GHz | 5.1057 GHz |
| 30 | 5.1845 GHz | 5.0274 GHz |
| 31 | 5.1039 GHz | 4.9511 GHz |
| 32 | 5.0247 GHz | 4.8759 GHz |

These runs started the ring by `.ic v(ring_out)=0 v(xdco.ring_1)={vdd} v(xdco.ring_2)=0` with `uic`, before the ring had an enable. Its operating point is metastable and must not be used. The dco bench and the loop bench's search decks tie enable_n low and start the ring from an operating point with its nodes held, and every deck with the logic starts it through enable_n (see Enable and start-up).

## Spread and coarse bit count

The bank has 8 bits at the built coarse LSB (37 fF a weight). The first build had 9, chosen on the first cells (floating off plates, kit code drivers) from the frequency at Cmin, which read 5.3616 GHz at ss, 105 C and 13.148 GHz at ff, -20 C, a ratio of 2.45. The bands that serve 2.5 to 5.0 GHz at any corner were 3 to 179, so bit 8 never served. It cost 28 pF and 18,432 switch fins over the three nodes, about 6% of Cmin in switch drain, and one step of the band search. Coarse_8, its code driver and its three cells have been removed.

The range rows keep their margin at the codes the loop can rest on: f(band 0, fine 8) at least 5.5 GHz at ss, 105 C, and f(band 255, fine 55) at most 2.25 GHz at ff, -20 C, each 10% beyond the row. The bench prints both as f_high_fine8_ghz and f_low_fine55_ghz at every corner and temperature end.

The dco_spread bench that measured Cmin has been removed. The dco bench prints the same figure as f_high_ghz (band 0, fine 0) at every corner and at both temperature ends, on the present cells and on the loop's supply network.

## Notes

- The first ring (1200 fins, 580 fF node load) drew 6.9 mW at ss, well short of the 9 mW that the jitter budget assumes. The stage and the node load were scaled by 1.35 together, which keeps band 0 at ss in place and gives 9.25 mW.
- A first code driver of INVx3 and INVx13 put 32 devices on each of 19 lines, 608 devices in all, and the dco ran at about 50 ms a step. INVx1 and INVx4 cut this to 190 devices. The price is a slow MSB line (0.6 ns at 50% and 2.1 ns from 10 to 90% rising, 1.4 ns falling, tt, three 6144-fin switches), which settles well inside one reference cycle.
- xschem does not write template parameters onto the .subckt line of the top cell. The weight parameter is emitted through the top symbol's format string, as described above.
- The dco_buffer loads ring_out only. ring_1 and ring_2 carry a 2 fF dummy load each in its place.
- The CPU time is the main cost of this block. At a 1 ps step the dco alone needs about 20 s per ns of simulated time, which is one reason the loop bench runs at a 5 ps step (see `doc/loop.md`).

## Not yet run

- The full sweep beyond bands 29 to 32 at tt, and any fine band (64 codes).
- The other thermometer boundaries (15 to 16 up to 47 to 48) in the dco bench, and every carry but the two with the most bits in the serving bands. Both belong to the sweep.
- A check of the reading accuracy at -20 and 105 C, where the steps of one band spread more than at 25 C, and of the start drift at ss and ff, where the ring's mean level may differ from the 0.444 vdd of the presets.
- A dco bench within the 10 minutes of CPU a run that CI allows was met by the merged cells (3.2 to 4.1 minutes, above). Unit by unit a run took 13.6 to 17.4 minutes, of which the step case took 5.1 to 6.4 minutes and the two fine decks 3.5 to 7.6 minutes (signoff sim at 35011c0). The bottom band would need a larger time step or a reading with less crossing wander. The two fine decks of tt, -20 C were run once at a 6 ps maximum step (scratch runs, not kept). They took 80.6 and 127.6 s of CPU against 117.2 and 203.2 s, ran 0.16% slow in band 34 and 0.04% slow in band 100, and moved the steps over 20 cycles by -0.027 and +0.011 MHz in band 34 and by +0.030 and -0.046 MHz in band 100 (5 to 8%). That is at or beyond the resolution of a bottom step, and the crossings of band 34 wandered by 0.16 ps in place of 0.10 ps, so the decks stay at 4 ps.
- A retry of a deck at the same maximum step. A deck that stops with a time step too small runs again at 3.5 ps and reads about 240 ppm faster than at 4 ps, which moves the overlap of its carry by about a point.
- A long deck held at one code and read in successive windows, which would show how much of the start drift is left after three plate time constants at -20 C, where the two steps of the top band at tt still differ by 10%.
- Supply pushing and the wire-load doubling.

## Own gates in place of kit cells

code_driver is now two inverters of our own devices (nmos_lvt and pmos_lvt, l=20n), drawn with the fin counts of the kit cells it used. The first has 3 fins in each device, as INVx1, and the second 12, the four 3-fin fingers of INVx4 drawn as one device. The kit cells were rvt and carried extracted resistor networks and fixed capacitors that did not follow cap_scale. The 19 drivers now hold 76 devices in place of 190, and the DCO loses 2,128 resistors and 1,064 capacitors.

A run-folder deck drives a code line from a 1 kOhm source with 30 ps edges and 1 fF, as the benches drive the logic outputs. One code_driver carries the load of coarse_8_bank of the 9-bit bank (three dco_coarse_cell of weight 256 and 1.6 fF of wire, twice the load of the present MSB line, coarse_7), and a second one the load of fine_therm_0_bank (24 fine units and 4.75 fF). The ring nodes are held at vdd/2 by a source. The runs are at tt with trap and a 1 ps maximum step. The middle column is the same deck with the own devices switched to nmos_rvt and pmos_rvt, which separates the threshold from the parasitics.

| line | figure | kit INVx1, INVx4 | own gates, rvt | own gates, lvt (as drawn) |
|---|---|---|---|---|
| coarse_8 | delay 50% to 50%, rising | 0.612 ns | 0.597 ns | 0.493 ns |
| coarse_8 | delay 50% to 50%, falling | 0.993 ns | 0.978 ns | 0.817 ns |
| coarse_8 | 10 to 90% rise | 2.147 ns | 2.069 ns | 1.761 ns |
| coarse_8 | 90 to 10% fall | 1.378 ns | 1.339 ns | 1.136 ns |
| fine_therm_0 | delay, rising and falling | 29.5 and 32.1 ps | 22.2 and 23.9 ps | 18.0 and 19.6 ps |
| fine_therm_0 | rise and fall | 19.0 and 16.3 ps | 15.7 and 12.8 ps | 13.6 and 11.2 ps |

With the kit's threshold the own gates come within 4% of the kit cells on the MSB line, where the switch gates are the load. On the fine line they are 17 to 25% faster, because the kit cells' internal capacitors are a larger part of that light load. The lvt devices make the MSB line 15 to 17% faster again, so the MSB line now rises in 1.76 ns (10 to 90%).

The DCO alone, with every code low, ran 3 ns from `.ic` with `uic` (tt, trap, 1.5 ps maximum step) in 19.7 s of CPU with the own drivers and in 50.5 s with the kit cells. Its circuit equations fell from 3,227 to 871. The ring ran at 8.524 GHz in both decks (10 periods took 1.1730 and 1.1732 ns).

### Drain capacitance of a bank switch

We printed the operating-point capacitances of one coarse switch (nmos_lvt, l=20n, nfin=24, gate and source at 0 V, tt, 25 C) in a run-folder deck, with `op` and then `print @n[cdd] @n[cjdt] @n[cgd]`. The areas follow the fin count: a width of 24 x 27 nm (the card's fpitch) and a length of 34 nm (54 nm gate pitch less the 20 nm gate), so 2.2e-14 m² and 1.36 µm.

| instance parameters | drain | drain capacitance (cdd) | junction and drain-to-substrate part (cjdt) |
|---|---|---|---|
| nfin alone | 0 V | 0.271 fF | 0 |
| nfin alone | 0.35 V | 0.271 fF | 0 |
| adeo, aseo, pdeo, pseo | 0 V and 0.35 V | 0.276 fF | 0.0054 fF |
| adej, asej, pdej, psej | 0 V | 0.964 fF | 0.693 fF |
| adej, asej, pdej, psej | 0.35 V | 0.898 fF | 0.627 fF |

With nfin alone the model gives no junction capacitance. The whole drain capacitance is the gate-to-drain overlap and fringe (cgd is 0.271 fF as well). The junction section of every model card (all 8 models at tt, ss and ff) is empty, so no junction parameter is set.

Note that adeo, aseo, pdeo and pseo are not junction areas in BSIM-CMG. They size the overlap of source and drain to the substrate through the buried oxide (eotbox is 140 nm in the card and csdesw is left at 0), which adds only 0.0054 fF. The junction areas are adej, asej, pdej and psej, which the card's bulkmod = 1 uses. Given those, the model falls back on its built-in defaults (cjs 5e-4 F/m² and cjsws 5e-10 F/m), which are not data of the kit, and the perimeter term makes up nearly all of the 0.69 fF. Junction areas of this kind would make the drain capacitance of every bank switch 3.3 to 3.6 times larger. That has not been simulated in the DCO.
