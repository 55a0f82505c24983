# DCO

The DCO is a three-stage inverter ring on its own supply (vdd_dco), tuned by a switched-capacitor bank on every ring node. Each node carries 63 identical fine units (seven thermometer elements of 8 units, binary cells of 4, 2 and 1) and a 9-bit binary coarse bank. The code drivers run on vdd and buffer each code line once for the three bank copies. The ring runs only while enable_n is low. The parent is hand-written in spice/dco.sp and instantiates the five leaf schematics.

| port | direction | meaning |
|---|---|---|
| ring_out | out | ring node loaded by the dco_buffer |
| coarse_0 ... coarse_8 | in | binary band code, coarse_0 weighs one coarse LSB |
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
| dco_stage | pull-up and pull-down, lvt | 1620 fins each, l=40n | band 0 reaches 5.35 GHz at ss |
| dco_stage | node load | 790 fF | node near 1 pF, which sets 9.2 mW at ss |
| dco_fine_unit | capacitor, switch | 1.2 fF, 1 fin nmos_lvt | one fine LSB, 6 ps RC |
| dco_coarse_cell | capacitor | weight x 37 fF less (weight-1) x 0.15 fF | 31.5 fine LSB per weight, trimmed for the plate wire |
| dco_fine_unit | plate bias | 200 kOhm, 1 fin pmos_lvt to vdd_dco, gate on the unit's control | off plate held at vdd, settles in 0.3 ns, and wRC = 9 at 5 GHz so the unit still looks open |
| dco_coarse_cell | switch | 24 fins a weight, nmos_lvt | 8 ps RC at every weight |
| dco_coarse_cell | plate bias | 67.5 kOhm over the weight, a fin a weight of pmos_lvt | 2.5 ns at every weight; a smaller resistor loads the ring as a loss |
| code_driver | own inverters, lvt | 3 fins, then 12 fins (as INVx1 and INVx4) | one size for every line |
| dco_enable | own inverters, lvt, l=20n | 3 fins, then 12 fins | drives the header of stage 0 (3240 fins at l=40n), and the 12-fin pull-down holds it at vss while the ring runs |
| dco_enable | hold, nmos_lvt, gate on header_gate | 4 fins, l=20n | holds ring_out low against the leakage of the off header, and adds about 0.05 fF to ring_out |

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

The deck holds the DCO with its code drivers and dco_enable, dco_buffer, clk_gate, the dividers, the reference buffer, a tdc_cell as the load on div and on ref_clk, and the logic through d_cosim. It is built like the loop bench's bypass deck but has no register writes, so COARSE keeps its reset value (511) and FINE its reset value (32). The supply ramps from 0 V to vdd in 0.5 ns through the stated package and grid, and no node has an `.ic`. The reference runs at 250 MHz from 1 ns, rst_n rises at 0.75 ns and falls again at 17.31 ns. The run was made at ff (7nm_FF.pm, 0.735 V, -20 C, cap_scale 0.85) with trap, a 2.5 ps maximum step and reltol 1e-4, for 25 ns, in the scratch folder /work/exp/ring/reset_ff_long. It took 309 s of CPU.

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

The same deck was run at tt (7nm_TT.pm, 0.70 V, 25 C) and ss (7nm_SS.pm, 0.665 V, 105 C, cap_scale 1.15) in /work/exp/ring/reset_tt_long and reset_ss_long.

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

A second deck holds clk_gate and dco_buffer alone, with the master set high by `.ic` as a clock stopped before its last falling edge would leave it, clk_enable low, and the ring node a sine that starts low at 1.5 ns (5.0 GHz at tt and ss, 6.49 GHz at ff, in /work/exp/ring/gate_clear). With enable_n high until 1 ns, clk_out stays below 1 mV at every corner. With enable_n held low, the first clock pulse passes whole (0.75 V at ff, 0.71 V at tt, 0.67 V at ss).

### Stopped state at DC

A long reset ends in the DC state of the stopped ring. An operating point of the DCO with its code drivers (COARSE 511, FINE 32), dco_buffer, clk_gate and a div2_tspc, on ideal supplies with enable_n at vdd and clk_enable low (/work/exp/ring/stopped_op), gives it at each corner. ngspice reached it through its transient operating point at ff and tt, after gmin and source stepping failed.

| figure | ff | tt | ss |
|---|---|---|---|
| ring_out, ring_1, ring_2 | 0.015 mV, 0.735 V, 0 V | 0.23 mV, 0.700 V, 0 V | 7.2 mV, 0.665 V, 0 V |
| dco_clk, clk_out | under 0.1 mV | under 0.1 mV | under 0.1 mV |
| toggle node and output (half) of div2_tspc | 0.219 V, 0 V | 0.416 V, 0.700 V | 0.633 V, 0.665 V |
| current from vdd_dco | 0.08 µA | 1.3 µA | 12.7 µA |

The hold device keeps ring_out within 7.2 mV of vss against the leakage of the off header at ss, 105 C. The toggle node of div2_tspc settles where its leakage balances, near mid-supply at tt, but half stays at a rail at every corner. How long the toggle node takes to get there was not run.

### Frequency with the enable

At tt, band 31, fine 32, the loop bench's search deck (15 ns, read from 5 ns over 49 whole cycles, enable_n from a 0 V source through 1 kOhm, reltol 1e-4, in /work/exp/ring/freq) ran at 5.038372 GHz with the enable against 5.029811 GHz with the cells before it (every header gate on vss, no dco_enable, clk_gate without Nn16). The enable moves the ring by +8.56 MHz (+1702 ppm), about 3.6 fine steps, which the band search takes up.

The shift comes from header_gate. The rail of stage 0 dips while the stage pulls up, and the header's own gate capacitance couples the dip onto header_gate (-22 to 13 mV in the search deck), which makes the header stronger just when it conducts. The driver cannot hold the node against this at 5 GHz. With a 48-fin pull-down in place of 12 the ring still ran at 5.037638 GHz (+1556 ppm). The first cut, with one header_gate on all three stages, shifted the ring by only +201 ppm, because the three dips cancel on a shared net.

The dco_spread bench at tt (`signoff sim signoff/dhara.toml dco_spread --corner tt`, every code low, ideal supplies) gave 9.1108 GHz and 18.566 mW with the enable, and the same deck on the cells before it 9.1008 GHz and 18.570 mW (/work/exp/ring/spread_tt and spread_base), so the shift at Cmin is +1098 ppm.

### Loop bench at tt

`signoff sim signoff/dhara.toml loop --corner tt` was run with these decks (in /work/exp/ring/tt_full) and stopped after its transistor run, while the settling run was still going. The search chose band 31 and fine 48 (fine step 2.3882 MHz, `fine_step_memory_pct` 1.2). The bypass deck counted 20 DCO edges in each of its two div periods and gave -105.4 and -209.1 ppm over them (`bypass_freq_error_ppm` -157.3). The transistor run passed its checks (`check_locked` 1): TDC codes 12 down to 8, 20 DCO edges in every div period, the first correction moved the fine code from 48 to 50, and the div-to-reference error fell from 37.0 to 1.9 ps (`check_run_freq_error_ppm` -1028.2, CPU 2798 s). The settling run, and with it the lock figures, was not run to the end.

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

## Results

The figures below were taken on the first cells, with floating off plates and kit code drivers, and do not hold for the present cells. The DCO bench will measure them again.

All figures are schematic simulations, trap, at least 20 measured cycles after 5 cycles of settling. The runs at tt and ss use a local deck (codes from DC sources through 1 kOhm, maximum step 1/(50 f) of the expected frequency). The ss and ff spread figures come from the dco_spread bench through `signoff sim signoff/dhara.toml dco_spread --corner ss` (and `--corner ff`), maximum step 1.5 ps. The tt figure comes from the same deck wrapped by hand with the tt models and params.

| figure | corner | value |
|---|---|---|
| f(band 0, fine 0) | ss 0.665 V 105 C | 5.352 GHz (5.362 GHz in dco_spread) |
| f(band 0, fine 8) | ss | 5.325 GHz, against at least 5.0 GHz |
| f(band 0, fine 63) | ss | 5.149 GHz |
| ring power, band 0 | ss | 9.25 mW at 5.35 GHz |
| f(band 0, fine 0) | tt | 8.506 GHz |
| f(band 0, fine 63) | tt | 8.218 GHz |
| f(band 1, fine 0) and f(band 2, fine 0) | tt | 8.363 and 8.220 GHz |
| f(band 64, fine 0) | tt | 3.238 GHz |
| f(band 127, 128, fine 0) | tt | 1.9226 and 1.9108 GHz |
| f(band 255, fine 0 and 63), f(band 256, fine 0) | tt | 1.0498, 1.0431, 1.0463 GHz |
| preset nearest 5.0 GHz | tt | band 30, fine 17 (f(30, 0) = 5.038 GHz, f(30, 32) = 4.964 GHz, f(30, 63) = 4.893 GHz) |
| fine step near 5.0 GHz | tt | 2.32 MHz (fine 32 to 33 in band 30), 2.31 MHz averaged over the band |
| ring power at 5.0 GHz | tt | 16.1 mW |
| f(band 255, fine 55), f(band 511, fine 55) | ff 0.735 V -20 C | 1.820 and 0.961 GHz, against at most 2.5 GHz |
| coarse step in fine LSB | tt | 30.8 at band 0 to 1, 32.9 at band 255 to 256 |
| band overlap | tt | 48% of the fine range at the 255 to 256 carry |
| CPU time, dco alone | tt | 5.1 s per ns at a 4.2 ps step, 13.6 s per ns at 1.5 ps |

The fine LSB is 5.4e-4 of f at tt and 6.0e-4 at ss, a little under the 6.5e-4 aimed at, so the fine range is 3.4 to 3.8% of f. The step stays well under the 5 MHz bound, and the coarse step stays near half the fine range in every band measured. The error at the 255 to 256 carry is within 1 fine LSB, read from 1/f against the local fine LSB of band 255.

Ring power hardly falls with frequency (15.5 mW at 8.5 GHz, 15.8 mW at 1.05 GHz, tt). The slow edges of a loaded three-stage ring keep both devices of a stage conducting for most of the cycle, so the crowbar current dominates.

These runs started the ring by `.ic v(ring_out)=0 v(xdco.ring_1)={vdd} v(xdco.ring_2)=0` with `uic`, before the ring had an enable. Its operating point is metastable and must not be used. The dco_spread deck and the loop bench's search decks still tie enable_n low and start the ring from `.ic`, and every deck with the logic now starts it through enable_n (see Enable and start-up).

## Spread and coarse bit count

| corner | f at Cmin | ring power |
|---|---|---|
| ss, 0.665 V, 105 C, cap_scale 1.15 | 5.3616 GHz | 9.25 mW |
| tt, 0.70 V, 25 C | 8.527 GHz | 15.5 mW |
| ff, 0.735 V, -20 C, cap_scale 0.85 | 13.148 GHz | 25.49 mW |

The ss-hot to ff-cold ratio at Cmin is 2.45 (13.148 / 5.3616). The bank needs Cmax/Cmin of at least twice that ratio with margin for temperature, and eight bits close this only up to about 2.4, so the bank has 9 bits and dco.sp carries coarse_8. Note that the direct check at ff cold is easier than the rule: with 8 bits the last band already reaches 1.82 GHz at fine 55 (band 255, measured on the 9-bit bank with coarse_8 low), because 1/f grows faster than the bank capacitance at low frequency. The 9th bit is kept by the rule, and dropping it is a choice that the ff result above would support.

## Notes

- The first ring (1200 fins, 580 fF node load) drew 6.9 mW at ss, well short of the 9 mW that the jitter budget assumes. The stage and the node load were scaled by 1.35 together, which keeps band 0 at ss in place and gives 9.25 mW.
- A first code driver of INVx3 and INVx13 put 32 devices on each of 19 lines, 608 devices in all, and the dco ran at about 50 ms a step. INVx1 and INVx4 cut this to 190 devices. The price is a slow MSB line (0.6 ns at 50% and 2.1 ns from 10 to 90% rising, 1.4 ns falling, tt, three 6144-fin switches), which settles well inside one reference cycle.
- xschem does not write template parameters onto the .subckt line of the top cell. The weight parameter is emitted through the top symbol's format string, as described above.
- The dco_buffer loads ring_out only. ring_1 and ring_2 carry a 2 fF dummy load each in its place.
- The CPU time is the main cost of this block. At a 1 ps step the dco alone needs about 20 s per ns of simulated time, which is one reason the loop bench runs at a 5 ps step (see `doc/loop.md`).

## Not yet run

- The full band sweep of the DCO bench (every band end, all 64 fine codes in the two edge bands) and the transition error at every carry. Only the carries at 127 to 128 and 255 to 256 were measured at tt.
- ss cold and ff hot, mismatch, supply pushing, and the wire-load doubling.

## Own gates in place of kit cells

code_driver is now two inverters of our own devices (nmos_lvt and pmos_lvt, l=20n), drawn with the fin counts of the kit cells it used. The first has 3 fins in each device, as INVx1, and the second 12, the four 3-fin fingers of INVx4 drawn as one device. The kit cells were rvt and carried extracted resistor networks and fixed capacitors that did not follow cap_scale. The 19 drivers now hold 76 devices in place of 190, and the DCO loses 2,128 resistors and 1,064 capacitors.

A run-folder deck drives a code line from a 1 kOhm source with 30 ps edges and 1 fF, as the benches drive the logic outputs. One code_driver carries the load of coarse_8_bank in spice/dco.sp (three dco_coarse_cell of weight 256 and 1.6 fF of wire), and a second one the load of fine_therm_0_bank (24 fine units and 4.75 fF). The ring nodes are held at vdd/2 by a source. The runs are at tt with trap and a 1 ps maximum step. The middle column is the same deck with the own devices switched to nmos_rvt and pmos_rvt, which separates the threshold from the parasitics.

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
