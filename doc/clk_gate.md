# Clock gate

clk_gate sits between dco_buffer and the tile clock root. While enable is high it passes every pulse of clk to clk_out, and while enable is low it holds clk_out low. It passes whole pulses only, whatever the timing of enable, because enable comes from the logic (clk_enable) and is asynchronous to clk.

The cell is the usual clock gate (a latch that is open while clk is low and an AND of its output with clk) with a second latch in front of it. The front latch (master) is open while clk is high and the gate latch (slave) while clk is low, so together they form a flop on the falling edge of clk. A sample that enable leaves metastable is taken at the falling edge and has the whole low phase to resolve before the AND opens again. All devices are our own nmos_lvt and pmos_lvt at l=20n, with no kit cells. The schematic is xschem/cells/clk_gate.sch.

| port | direction | meaning |
|---|---|---|
| clk | in | DCO clock from dco_buffer, rail to rail, up to 5.0 GHz in lock and about 6.5 GHz at ff in a search |
| enable | in | clk_enable from the logic, asynchronous |
| enable_n | in | the ring's enable_n from the logic, high while the ring is stopped |
| clk_out | out | gated clock to the tile clock root (10 fF wire and 10 fF root input) |
| vdd, vss | supply | |

## Operation

- While clk is high the master follows enable and the slave holds, so the AND sees one level for the whole high phase.
- At the falling edge the master closes and the slave opens. The master's level reaches the AND input while clk is low, two inverters after the slave.
- At the rising edge the slave closes on a level that has been still for most of the low phase, and the AND passes the pulse or holds clk_out low.

A change of enable therefore reaches clk_out at the second rising edge of clk at most, that is after 0.5 to 1.5 cycles. The AND is a NAND with clk on the device next to its output, followed by the output inverter, so the clock path is two stages. The latches are clocked inverters with clocked keepers, clocked by clk and one local inverse (clk_n).

## Stopped clock

When clk stops, the latches keep what clk last left in them.

- With clk stopped low the slave is open and clk_out is low. If clk stopped before a falling edge took the low enable, the master would still hold the old high level, and the first high phase of clk after the restart would be passed whole.
- With clk stopped high the slave holds its level and clk_out equals it, so clk_out can sit high until the first falling edge.

The DCO holds ring_out low while enable_n is high, so the stopped ring leaves clk low (DCO, Enable and start-up). The gate also takes enable_n, which clears the master through Nn16 while the ring is stopped. The slave is open with clk low and follows, so the gate is closed when the ring restarts, whatever power-up or the last clock left in it. Out of reset the logic opens the gate one reference cycle after the ring starts (Loop logic).

Nn16 pulls master low against Np4 only when master_n was left low. It must not be asserted with enable high while clk is high, because it would then fight the master input. The logic never does this, since clk_enable is low whenever enable_n is high.

## Sizes

| device | size | reason |
|---|---|---|
| Np1, Nn1 (clock inverse) | 2, 2 fins | four clocked devices on clk_n |
| Np2, Np3, Nn2, Nn3 (master input) | 2 fins each | stacked clocked inverter, writes the master within a high phase at ss |
| Np4, Nn4 (master inverter) | 2, 2 fins | half of the resolving loop |
| Np5, Np6, Nn5, Nn6 (master keeper) | 3 fins each | resolution time constant of 4.5 to 5.0 ps at ss |
| Np7, Np8, Nn7, Nn8 (slave input) | 2 fins each | the slave follows a resolving master within the low phase |
| Np9, Nn9 (slave inverter) | 2, 2 fins | |
| Np10, Np11, Nn10, Nn11 (slave keeper) | 3 fins each | holds the slave while clk is high |
| Np12, Nn12 (enable buffer) | 4, 3 fins | drives the 20-fin NAND input |
| Np13, Np14 (NAND pull-up) | 8 fins each | drives the 54-fin output stage |
| Nn13, Nn14 (NAND stack) | 12 fins each | stack of two, clk on top for the short path |
| Np15, Nn15 (output) | 32, 22 fins | 23 fF at ss switched in 18 ps (20 to 80%) |
| Nn16 (master clear) | 4 fins | pulls master below the keeper's threshold against the 2-fin Np4 |

Every internal net carries its 0.15 fF local wire (16 nets). clk presents 34 fins of gate, enable 4 and enable_n 4. The port nets get their wire loads in the level above.

We sized the master keeper and the slave path at ss. A master that is left exactly balanced must resolve, and the new level must pass the slave, the slave inverter and the enable buffer before the next rising edge. With 2-fin keepers and a 1-fin slave input, the enable buffer settled 11 to 13 ps before that edge at ss. With the sizes above it settles 20 to 30 ps before it (see Results).

## Results

The figures in this section were taken before Nn16 was added, which puts about 0.05 fF of drain on master, and they were not run again. All figures are schematic simulations of build/netlist/clk_gate.sp with trap integration, a maximum step of 1 ps and ngspice's default tolerances. The clock comes from a sine at the clock frequency through 1 kOhm (2 fF on the node), which stands in for a ring node, into the real dco_buffer. clk carries 1 fF of wire and div_out 1 fF. enable is a source with 20 ps ramps (as the logic's output bridge) through 1 kOhm with 1 fF of wire. clk_out carries 10 fF·cap_scale·wire_scale of wire and 10 fF·cap_scale of root input. The gate has its own supply source for the power figures.

| corner | models, supply, temperature | cap_scale | clock |
|---|---|---|---|
| tt | 7nm_TT.pm, 0.70 V, 25 C | 1.0 | 5.0 GHz (200 ps) |
| ss | 7nm_SS.pm, 0.665 V, 105 C | 1.15 | 5.0 GHz (200 ps) |
| ff | 7nm_FF.pm, 0.735 V, -20 C | 0.85 | 6.49 GHz (154 ps) |

Delays are from clk to clk_out at half supply, and edges are from 20 to 80% of the supply, averaged over ten enabled cycles.

| figure | tt | ss | ff |
|---|---|---|---|
| delay, rising edge | 16.0 ps | 23.2 ps | 11.6 ps |
| delay, falling edge | 18.4 ps | 26.6 ps | 13.3 ps |
| clk_out rise time | 10.8 ps | 17.9 ps | 6.9 ps |
| clk_out fall time | 12.0 ps | 18.8 ps | 7.8 ps |
| clk rise and fall time (at the gate input) | 5.4, 5.6 ps | 7.3, 7.5 ps | 4.1, 4.3 ps |
| clk_out high time (clk high time) | 103.7 ps (101.3 ps) | 104.4 ps (101.0 ps) | 79.9 ps (78.1 ps) |
| clk_out lowest and highest level | -10 mV, 0.712 V | -6 mV, 0.674 V | -13 mV, 0.751 V |
| clk_out peak with enable low (cycles 2 to 10) | 0.5 mV | 0.4 mV | 0.7 mV |
| gate power, enabled | 64 µW | 64 µW | 84 µW |
| gate power, enable low | 1.4 µW | 1.3 µW | 2.0 µW |

The rising delay is shorter than the falling one, so clk_out is high 1.8 to 3.4 ps longer than clk. The output stage, sized for ss, overshoots by 16 mV (2% of the supply) and undershoots by 13 mV at ff.

We toggled enable in three ways, and a runt is any clk_out pulse or gap narrower than 40% of the clock period or any bump of clk_out that does not cross half supply.

- Phase sweep: enable stays low for ten cycles, then toggles every 3 + 1/128 cycles, 128 times, so each direction of enable visits 64 phases of clk in steps of 1/64 of a period (3.1 ps at 5.0 GHz, 2.4 ps at ff). It then rises once more and stays high for twelve cycles.
- At the clock edges: 28 toggles with enable at half supply exactly at a rising or falling crossing of clk at the gate input, and 2, 5 and 10 ps before and after it, in both directions. The crossing times come from a run with enable held low, and they moved by at most 0.07 ps in the toggling run.
- At the capture point: the enable time that the master takes at the falling edge was bisected to a bracket of 0.5 fs (0.8 fs at ff), and the runs on either side of it were kept.

| figure | tt | ss | ff |
|---|---|---|---|
| narrowest pulse, phase sweep | 103.7 ps (0.52 T) | 104.4 ps (0.52 T) | 79.8 ps (0.52 T) |
| narrowest gap, phase sweep | 96.2 ps (0.48 T) | 95.5 ps (0.48 T) | 74.1 ps (0.48 T) |
| narrowest pulse, at the clock edges | 103.7 ps | 104.4 ps | 79.8 ps |
| narrowest pulse, at the capture point | 103.7 ps | 104.4 ps | 79.9 ps |
| largest bump that does not cross half supply | 1.1 mV | 0.8 mV | 1.7 mV |
| clk rises with a pulse missing or extra, phase sweep | 0 of 200 | 0 of 200 | 0 of 200 |
| capture point before the falling clk crossing, enable rising and falling | 18.1, 16.1 ps | 23.7, 22.1 ps | 14.3, 12.5 ps |
| balanced master resolved, after the falling crossing | 30 to 42 ps | 43 to 56 ps | 21 to 29 ps |
| enable buffer settled, after the falling crossing | 54 to 59 ps | 69 to 79 ps | 36 to 41 ps |
| next rising crossing | 99 ps | 99 ps | 76 ps |

The missing and extra pulse check in the phase sweep covers every rising edge of clk that comes at least 1.6 cycles after the last enable change (102 with enable high, 98 with it low, at each corner). At the capture point the pulse at the next rising edge is either whole or absent on both sides of the bracket, and the master resolves while clk is low. When it resolves to the new level, the enable buffer settles 20 to 30 ps (ss), 35 to 40 ps (ff) and 40 to 44 ps (tt) before the next rising crossing of clk. When it falls back to the old level, the enable buffer never leaves its rail. The master's resolution time constant, fitted to the growth of master_n away from its balance point, is 3.1 to 3.3 ps at tt, 4.5 to 5.0 ps at ss and about 2.3 ps at ff.

Every run that starts with enable low, including the reference run with enable held low throughout, shows one whole clk_out pulse at the first rising edge of clk (103.7 ps at tt, 104.4 ps at ss, 79.9 ps at ff). The operating point leaves the master open, which is the stopped-clock case above. The pulse is counted in the narrowest-pulse figures and left out of the enable-low peak, which starts at cycle 2.

A run of 82 ns (the tt phase sweep, the gate and dco_buffer, 36 devices) took 63 s of CPU, 0.77 s a simulated ns.

The runs were made in a scratch folder and are not a bench in the repository. No mismatch, corner of wire_scale or supply noise was run.

## In the PLL

clk_gate takes the dco_buffer output on the vdd supply and drives clk_out. The net from dco_buffer to the gate is a net between blocks (1 fF), as is enable (1 fF). dco_buffer's output stage was sized for the 20 fF of clk_out and now drives the gate input instead.

```
Xdco_buffer ring_out dco_clk div_out vdd vss dco_buffer
Xclk_gate dco_clk clk_enable enable_n clk_out vdd vss clk_gate
Cwire_dco_clk dco_clk vss {1f*cap_scale*wire_scale}
Cwire_clk_enable clk_enable vss {1f*cap_scale*wire_scale}
```

## Notes

- The first cut had no master. It was the latch and AND alone, with the AND's clock taken after four inverters so that the latch closed before the AND opened. At tt with enable within 11 fs of its capture point, the latch resolved late and clk_out gave a pulse of 78.6 ps, 0.39 of the period. The master moves the capture to the falling edge, where resolution has the low phase.
- In these runs the master resolved within 56 ps of the falling edge at every corner, with enable less than 1 fs from its balance point. A sample closer than that resolves later, by one time constant for each factor of e. From the 20 ps left at ss and a time constant of 5 ps, we estimate that a runt needs enable within about 1 fs·e^-4 (0.02 fs) of the balance point at ss, and far less at tt and ff. This estimate was not run.
