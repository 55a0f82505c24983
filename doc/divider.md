# Divider

The divider takes the DCO clock from dco_buffer and makes two things from it: div, the feedback clock at f/(2M) for the TDC, and freq_count, a count of f/2 edges for the band search. A TSPC stage halves the DCO clock first, and its output (half) clocks both counters. The parent is hand-written in spice/divider.sp and instantiates the three leaf schematics.

| port | direction | meaning |
|---|---|---|
| clk | in | DCO clock from dco_buffer |
| m_0 ... m_3 | in | modulus M of div_counter, 5 to 10, from the logic |
| count_gate | in | counting window, ref_clk domain |
| div_restart | in | restart of div_counter, one reference cycle wide, ref_clk domain |
| freq_count_0 ... freq_count_9 | out | f/2 edges counted, modulo 1024 |
| div | out | f/(2M), to the TDC |
| vdd, vss | supply | |

The total ratio is N = 2M, so M = 5 to 10 gives N = 10 to 20.

## div2_tspc

A nine-transistor TSPC flop (two dynamic stages and a clocked output stage) with its output fed back to its input, followed by two inverters. The first inverter is small so the dynamic output node stays lightly loaded, and the second drives the half net (the clocks of nine flops, the gate and 2.2 fF of wire).

## div_counter

A 3-bit down counter (count) is loaded with M>>1 at the terminal count and decrements otherwise. The state flop toggles at each terminal count and is the retimed output, so div leaves a flop clocked by half through one BUFx2 whatever M is. The flops are our own static master-slave flops (20 devices each, with a QN output), drawn flat in the schematic, and the next-state logic is kit gates. The terminal count is count = 1 while state is high, and count = 0 while state is low if the stored m_0 (odd) is set:

terminal = ~count_2 & ~count_1 & (count_0 ^ (~state & odd))

so div is high for floor(M/2) and low for ceil(M/2) cycles of half. Both m[3:1] and m_0 are taken only at the terminal count (and during a restart, below), so a new M takes effect at the next half period of div and never cuts one short. A change made while div is high makes one period with the old high half and the new low half, and the period after it is clean. Every half period of div is 2 to 5 cycles of half, in every case.

There is no reset. The counter wraps from 0 to 7 and reaches its terminal count within 8 cycles from any state, so the block starts by itself.

The m lines are asynchronous to half. A change that meets a terminal count can load a mix of old and new bits, which gives one half period of 0 to 7 cycles and then the new M. The logic changes m in the ref_clk domain, normally right after a div edge, where no terminal count is due.

### Restart

After a band search the logic raises restart (div_restart in the parent) for one reference cycle, from just after reference edge k to just after edge k+1, so that div starts from a known phase. restart is asynchronous to half, so two more of the same flops synchronise it. The first takes the rising edge of half and the second the falling edge, so the first stage has half a cycle of half to resolve (200 ps at 5.0 GHz) and reload, the synchronised restart, changes only while half is low. The count then never takes a partial load from it. While reload is high, a load happens at every edge, and the state gate holds div high:

load = terminal | reload, state' = reload | (state ^ terminal)

count therefore holds M>>1 and odd holds m_0, whatever state the counter was in. The terminal count is unchanged, and so are the glitch-free change of M and the self start.

Call edge 0 the first rising edge of half that samples restart low. reload falls half a cycle later, and from edge 1 on the counter runs from the top of a high half, so div falls on edge floor(M/2) and rises on edge M. The load is the one the terminal count makes, and the first div period after a restart ends one whole div period after edge 0. The first div edge therefore rises

T_ref + d + q after reference edge k+1,

where d is a fixed delay (the restart edge to vdd/2, then half to div through the state flop and BUFx2) and q is the wait from restart crossing vdd/2 to edge 0, between 0 and one cycle of half. With the DCO at N x 250 MHz the edge lands d + q after reference edge k+2, the edge that the TDC samples. It lands at most one cycle of half plus d late, against up to 2 ns either way with the divider left free running. The TDC spans about ±80 ps at tt, so it saturates over most of that range, with the sign of a late div, and the loop pulls the rest in. A load one cycle shorter would centre the edge on the reference edge, but it needs its own value of M>>1 - 1, and the whole period keeps the load of the terminal count.

A restart edge that meets the first stage's sampling instant can resolve either way. Resolved late, it moves edge 0 to the next edge, so q is at most one cycle of half plus the first stage's sampling window. A restart comes once a hop.

## freq_counter

count_gate is synchronised into the half domain by two flops. The second takes the falling edge of half, so the enable changes only while half is low, and a NOR of the inverted clock and the inverted enable then passes whole pulses with no runt. Ten flops, each toggling on its own inverted output, form a ripple counter, and each stage output reaches freq_count through a kit inverter so the count reads true and counts up.

The counter has no clear. The logic reads it before and after each window and takes the difference modulo 1024, which is right for any starting value as long as a window holds fewer than 1024 edges (416 at 6.5 GHz over 32 reference cycles). The count is static two reference cycles after count_gate falls: the synchroniser adds at most three half cycles and the ripple settles within about 0.5 ns. With count_gate low the block only clocks its two synchroniser flops.

## Sizes

| cell | device | size | reason |
|---|---|---|---|
| div2_tspc | Np1, Np2 (stage 1 stack) | 2 fins each, lvt | stacked pull-up matches the 1-fin pull-down |
| div2_tspc | Nn1 | 1 fin, lvt | stage 1 pull-down, not stacked |
| div2_tspc | Np3, Nn2, Nn3 (stage 2) | 2 fins each, lvt | precharge and evaluate within half a cycle at ss |
| div2_tspc | Np4, Nn4, Nn5 (output stage) | 2 fins each, lvt | output stage rise and stacked fall |
| div2_tspc | first inverter | 2 p, 1 n fins | light load on the dynamic node |
| div2_tspc | second inverter | 4 p, 3 n fins | drives the half net |
| div_counter, freq_counter | flops | static master-slave, 1 and 2 fins, QN inverter 2 p / 1 n fins | 3.3 GHz toggle at ff with light clock load |
| div_counter | next-state muxes | AOI22xp5 | one gate per bit, output inverted into the QN flop |
| div_counter | load | OAI31xp33 of count_2, count_1, match_n and reload_n | load at the terminal count or on reload, at the depth of the terminal NOR3 |
| div_counter | load_n | INVx2 | drives four mux inputs |
| div_counter | state gate | XNOR2xp5 with its second stage as O2A1O1Ixp33 | reload holds div high with no stage added |
| div_counter | restart synchroniser | two of the static flops, rising then falling edge of half | first stage gets half a cycle of half to resolve |
| div_counter | reload_n | INVx1 | one input of the load gate |
| div_counter | output | BUFx2 | div wire and the first TDC cell |
| freq_counter | gate | NOR2xp33 with an INVx1 on the clock | enable moves only while half is low |
| freq_counter | read-out | INVx1 | 1 fF line to the logic |

Wire loads follow the stated rule for local nets. Every net inside div2_tspc, div_counter and freq_counter carries 0.15 fF. The half net between the blocks carries 1 fF in spice/divider.sp. The port nets (clk, m, count_gate, div_restart, freq_count, div) get their 1 fF in the level above, and in the bench.

## Results

### Sign-off runs

`signoff sim signoff/dhara.toml divider --corner tt,ss,ff -j 1` at commit 777016e ran every deck at every corner, with DIVIDER_SLOTS=2, on a machine shared with other work (a load of about 5 on its 8 cores). Later commits change only the bench's comments. Both rows, divider_modulus and divider_count, are met at every corner.

| figure | tt | ss | ff |
|---|---|---|---|
| M = 10, 6, 5, 7, 8, 9, 10, 5, period in cycles of half | every one exact (within 0.001) | every one exact | every one exact |
| high time in cycles of half | floor(M/2) - 0.001 to 0 | floor(M/2) - 0.006 to - 0.005 | floor(M/2) + 0.001 |
| restarts, three at M = 10 and three at M = 5 | every first edge inside its window and from edge M, every next period exact | same | same |
| modulus_errors | 0 | 0 | 0 |
| reads at 2.5 GHz | 1023, 159, 159, 319 | 1023, 159, 159, 319 | 1023, 159, 159, 319 |
| slow_count_1, slow_count_2 (160.00 expected) | 160, 160 | 160, 160 | 160, 160 |
| fast deck input | 6.49 GHz | 6.49 GHz | 13.89 GHz |
| reads | 1023, 414, 414, 830 | 1023, 414, 414, 830 | 1023, 888, 888, 753 |
| fast_count_1, fast_count_2 | 415, 416 (415.58 expected) | 415, 416 (415.58) | 889, 889 (888.89) |
| count_errors | 0 | 0 | 0 |

The sign-off runs of commits 0cc4985 and edf4116, before the restart input, read every period exact and the same counts at 2.5 and 6.49 GHz at every corner.

### Restart

These figures come from the same runs. The delay runs from the reference edge that ends the pulse to div crossing vdd/2, and T_ref is 4 ns. The restarts of one M at one corner read the same delay to the picosecond, because the input is locked to the grid, and they differ in where the divider stood when the pulse came.

| figure | tt | ss | ff |
|---|---|---|---|
| first div edge, M = 10 (5.0 GHz) | 4.356 ns | 4.396 ns | 4.331 ns |
| first div edge, M = 5 (2.5 GHz) | 4.663 ns | 4.704 ns | 4.637 ns |
| edge M of half to div (state flop and BUFx2) | 45 ps | 64 ps | 33 to 34 ps |
| d, with the 16 ps of the bench's restart edge | 61 ps | 80 ps | 49 to 50 ps |
| q at M = 10 and at M = 5 | 0.295 and 0.602 ns | 0.316 and 0.624 ns | 0.282 and 0.587 ns |
| div rose before each pulse, cycles of half, M = 10 | 0.11, 9.11, 4.11 | 0.01, 9.01, 4.01 | 0.17, 9.17, 4.17 |
| div rose before each pulse, cycles of half, M = 5 | 0.17, 4.17, 3.17 | 0.12, 4.12, 3.12 | 0.20, 4.20, 3.20 |

The three phases are div just risen, a terminal count due on the very edge that takes restart, and div high late in its half (M = 10) or low with the count mid-way (M = 5). d lies between 49 and 80 ps, well inside the 0 to 150 ps that the bench allows, and q is about three quarters of a cycle of half, as the grid places it. With the DCO at N x 250 MHz, div therefore meets the reference edge that the TDC samples 0.33 to 0.40 ns late at M = 10 and 0.64 to 0.70 ns late at M = 5 in these decks. Over every phase of the DCO against the reference it can be d to d plus one cycle of half late, at most 0.48 ns at M = 10 and 0.88 ns at M = 5. In the transistor loop, restart comes through the co-simulation's bridge with 20 ps edges, so d is a few ps shorter there.

### Band-search ceiling

Scratch copies of the fast deck at ff, with the input period set by hand, 4-cycle windows (DIVIDER_WINDOW_CYCLES=4, 54.3 ns) and a 1 ps maximum step (1.2 ps at 60 ps), counted right at the fastest trial and well beyond it. div_out and half swung rail to rail in every run, and every period of half read twice the input period within 0.3 ps.

| input | reads | edges of half a window (expected) | CPU |
|---|---|---|---|
| 74 ps (13.51 GHz) | 1023, 107, 107, 215 | 108, 108 (108.11) | 220 s |
| 72 ps (13.89 GHz) | 1023, 110, 110, 221 | 111, 111 (111.11) | 222 s |
| 60 ps (16.67 GHz) | 1023, 132, 132, 266 | 133, 134 (133.33) | 192 s |
| 50 ps (20.00 GHz) | 1023, 159, 159, 319 | 160, 160 (160.00) | 227 s |

dco_buffer, div2_tspc and freq_counter therefore count right at 13.89 GHz at ff, above band 0 at fine 8, with at least 44% to spare, and the sign-off fast deck at ff now runs there over the whole two windows (889 and 889 edges above). No bound on the trials is needed for these three blocks. div_counter was not run at these rates. It runs through the search unwatched, and the restart after the search loads it whatever state it is in.

### Earlier runs

The figures in this subsection, but for the first modulus row, were taken with the first cut, which used kit flops (DFFHQNx1) and the kit ICG. They show the logic of the counters. The present cut, with our own flops and the NOR gate, is checked by the first row, by the sign-off runs above and by the loop bench.

| check | corner | result |
|---|---|---|
| M = 6, 5, 7, 8, 9, 10, 5 with our own flops | tt | every period exact, high floor(M/2) + 0.011 to 0.012, modulus_errors = 0 (modulus deck of benches/divider.tcl) |

All figures are schematic simulations with trap integration. The modulus figures come from the modulus deck of the earlier form of the bench, which drove clk from a pulse through a kit INVx4 on an ideal supply (5.0 GHz input, maximum step 4 ps). The TSPC range comes from a run-folder deck that drives div2_tspc alone through the same INVx4 stand-in, loaded with eight DFFHQNx1 clock pins and 2.2 fF, over 16 input cycles.

| check | corner | result |
|---|---|---|
| M = 6, 5, 7, 8, 9, 10, 5, period in half cycles | tt | 6, 5, 7, 8, 9, 10, 5 (all within 0.001) |
| high time in half cycles | tt | floor(M/2) + 0.003 (1.2 ps of rise-fall skew) |
| half periods after the first step | tt | every one a whole 2 to 5 half cycles, none short |
| start-up | tt | first div edge 0.28 ns after the supply ramp, first half period 6.9 half cycles, then regular |
| M = 6, 5, 7, 8, 9, 10, 5 | ss | all periods exact, high floor(M/2) + 0.009, modulus_errors = 0 |
| modulus_errors | tt, ss | 0 |
| div2_tspc divides by 2 | tt | 5.0 GHz |
| div2_tspc divides by 2 | ss | 2.5, 5.0, 7.0 and 9.0 GHz, full swing |
| div2_tspc divides by 2 | ff | 6.5 and 10 GHz, full swing |

The count figures come from the count deck of that earlier form, with the whole divider and M = 10, shortened to windows of 4 reference cycles (16 ns each, maximum step 4 ps).

| check | corner | result |
|---|---|---|
| reads before, between and after two 4-cycle windows, 2.5 GHz input | tt | 1, 21, 41 (power-up value 1) |
| f/2 edges in each window | tt | 20 and 20 against 20.0, count_errors = 0 |
| reads, 6.49 GHz input (154 ps) | ff | 1, 53, 105 (power-up value 1) |
| f/2 edges in each window | ff | 52 and 52 against 51.9, count_errors = 0 |

The TSPC still divides at 9 GHz at ss, so it has 80% margin over the 5.0 GHz lock limit. We did not search for its upper limit, and the kit INVx4 that drove it in that deck may have set it first.

### CPU time

The stated supply network sets the time step. The package's 50 pH and the lossless 1 pF tile capacitance ring at 22 GHz, and trap follows that ringing with a mean step of about 4 ps whatever the maximum step. In 12 ns scratch runs of the slow deck at tt, a maximum step of 4 ps took 3,049 time points and one of 6 ps took 3,173, and 8 ps stopped (see Failures met). The count decks take a 36th of the input period, at most 4 ps: 4 ps at 2.5 and 6.49 GHz and 2 ps at 13.89 GHz. The modulus deck takes 2 ps and the restart deck 3 ps (see Failures met). A deck costs about its device count times its simulated time: 287 BSIM-CMG devices in a count deck, 298 in the modulus deck and 267 in the restart deck.

The count step used to be a 50th of the period in whole ps (3 ps in the fast deck at 6.49 GHz, 1 ps at 13.89 GHz). Scratch copies of the fast deck with 4-cycle windows (54.3 ns) and div_out, half and the two lowest count bits written out ran in pairs at each step. The edge shift is the largest difference of a crossing time against the smaller step, over every edge of the run.

| corner, input | step | counts | largest edge shift on half, on freq_count_1 | CPU |
|---|---|---|---|---|
| tt, 6.49 GHz | 3 ps | 52, 52 | | 90 s |
| tt, 6.49 GHz | 4 ps | 52, 52 | 0.52 ps, 1.18 ps | 70 s |
| ss, 6.49 GHz | 3 ps | 52, 52 | | 78 s |
| ss, 6.49 GHz | 4 ps | 52, 52 | 0.75 ps, 0.81 ps | 61 s |
| ff, 13.89 GHz | 1 ps | 111, 111 | | 222 s |
| ff, 13.89 GHz | 1.44 ps | 111, 111 | 0.09 ps, 0.26 ps | 173 s |
| ff, 13.89 GHz | 2 ps | 111, 111 | 0.29 ps, 0.68 ps | 125 s |

The whole fast deck at tt took 461 s at 3 ps and 348 s at 4 ps, with the same reads, and the old fast deck at ff (6.49 GHz, 3 ps) took 479 s against 650 s for the new one at 13.89 GHz and 2 ps. These ran on the same machine as the sign-off runs, two decks at a time, the 3 ps decks as scratch copies of the bench of commit b1a905b.

| deck | simulated | step | tt | ss | ff |
|---|---|---|---|---|---|
| modulus | 104.5 ns | 2 ps | 235 s | 233 s | 240 s |
| restart | 54.6 ns | 3 ps | 71 s | 69 s | 68 s |
| slow | 278.3 ns | 4 ps | 292 s | 278 s | 272 s |
| fast | 278.3 ns | 4 ps, 2 ps at ff | 348 s | 327 s | 650 s |
| bench | | | 946 s | 907 s | 1,230 s |

This is the CPU of each deck's ngspice from the sign-off runs above. The restart case added 45.9 ns to the modulus deck (58.6 ns before, about 2.25 s a ns) and the 54.6 ns restart deck, about 170 s a corner together. With three decks at a time, as in CI, the fast deck sets the wall time of a corner, and at ff it now costs about twice any other deck.

With one window a count deck stops at 142.3 ns in place of 278.3 ns. `DIVIDER_SLOTS=1 nice -n 10 signoff sim signoff/dhara.toml divider --corner tt --out build/signoff/divider_tt_one` at commit 079d334 read 1023, 159 and 159 at 2.5 GHz (slow_count 160 against 160.00) and 1023, 414 and 414 at 6.49 GHz (fast_count 415 against 415.58), with count_errors and modulus_errors 0. CPU is the sum of the .cpu records in the run folders, against the clean-clone run of 3f8cf76 at tt (three decks at a time):

| deck | 3f8cf76, two windows | 079d334, one window |
|---|---|---|
| slow | 364 s | 165 s |
| fast | 431 s | 183 s |
| modulus (unchanged) | 291 s | 266 s |
| restart (unchanged) | 94 s | 72 s |
| bench | 19.7 min | 11.4 min |

The unchanged decks came out 9 to 23% cheaper in the new run, which ran one deck at a time, so part of the difference is the host's load. The count decks take 56 to 58% less. At ff the fast deck took 855 s in the run of 3f8cf76 and should take a little under half of that (not run).

## Bench

The sign-off bench `divider` (benches/divider.tcl) runs at every corner of the limits file. The rows divider_modulus and divider_count read its modulus_errors and count_errors. It writes four decks into $SIGNOFF_DIR and runs them side by side, at most three at a time (DIVIDER_SLOTS sets fewer on a shared machine). Each deck holds only the leaf cells that its check needs, behind the project's own dco_buffer.

| deck | input | cells | check |
|---|---|---|---|
| modulus | 5.0 GHz | dco_buffer, clk_gate (open), div2_tspc, div_counter | M = 10, 6, 5, 7, 8, 9, 10, 5, and three restarts at M = 10 |
| restart | 2.5 GHz | dco_buffer, div2_tspc, div_counter | three restarts at M = 5 |
| slow | 2.5 GHz | dco_buffer, div2_tspc, freq_counter | one window of 32 reference cycles |
| fast | 6.49 GHz (154 ps) at tt and ss, 13.89 GHz (72 ps) at ff | dco_buffer, div2_tspc, freq_counter | one window of 32 reference cycles |

Every deck takes its corner from $SIGNOFF_HEADER and its cells from $SIGNOFF_NETLIST, and sits on the stated supply network (package, 1 pF tile node, 0.25 Ohm grid and 20 pF on vdd, as in pll_top). The supply ramps from 0 V over 0.5 ns, so the counters start from whatever state power-up leaves them in. The ring node is a rail-to-rail sine through 1 kOhm into dco_buffer from 1 ns on, and div_out clocks div2_tspc. Input periods are whole even picoseconds, and the expected counts follow the rounded period. The wires are those of pll_top: 1 fF on ring_out, dco_clk, div_out, half and every logic line, 2 fF on div (wire and the first TDC cell), and 10 fF plus the 10 fF root on clk_out. The m lines, restart and count_gate are driven through 1 kOhm with 30 ps edges.

A leaf that a deck leaves out is replaced by the charge of its clock pin, as a capacitor. The charge of a 20 ps edge, over vdd, was measured in a run-folder deck at each corner, and the bench takes the largest, at ff:

| pin | tt | ss | ff | in the bench |
|---|---|---|---|---|
| div_counter clk | 1.64 fF | 1.42 fF | 1.96 fF | 2.0 fF on half, count decks |
| freq_counter clk (gate low) | 1.12 fF | 1.04 fF | 1.27 fF | 1.3 fF on half, modulus and restart decks |
| clk_gate clk (closed) | 1.20 fF | 1.09 fF | 1.39 fF | 1.4 fF on dco_clk, count and restart decks |

The restart input added two flops on clk, so div_counter's pin was measured again, in a run-folder deck with ideal 20 ps edges at 500 MHz, as the mean of six rising edges. The same deck gave 1.18, 1.03 and 1.40 fF for the cell before the restart input, against the 1.76, 1.61 and 2.00 fF first measured in a deck that was not kept. 2.0 fF covers every figure.

The modulus deck steps M at times that fall mid-count, each value held for 2.5 periods of the longer of the old and new ratio. The last whole period of each value must be M cycles of half (within 0.05) with floor(M/2) high, and every half period from the first restart on must be a whole 2 to 5 cycles, so no runt. A half period that meets a restart, from its pulse to the latest first edge, need only be whole.

Both decks with div_counter place a grid of reference edges at 250 MHz, with the input at exactly N x 250 MHz (M = 10 at 5.0 GHz, M = 5 at 2.5 GHz). restart rises at one grid edge and falls at the next, as the logic drives it. The restart deck keeps clk_gate closed, as in a hop. The grid sits half an input period from the edges of the input that can clock half, so restart crosses vdd/2 about a quarter or three quarters of a cycle of half before edge 0 and never at the sampling instant. Each deck restarts three times, each from its own phase of the divider: from where power-up left it, then right after the first restart with div aligned, then after a change of M has moved it (the sequence before the second M = 10 in the modulus deck, one reference cycle at M = 7 in the restart deck). Each restart is judged on three things, and each miss adds one to modulus_errors:

- the first div edge after the grid edge that ends the pulse must lie within T_ref to T_ref + one cycle of half + 150 ps of it, the window of the design with d taken as 0 to 150 ps;
- that edge must leave the state flop from edge M, the M-th rising edge of half after restart crosses vdd/2, 10 to 150 ps before div crosses vdd/2, so a load one cycle off fails even where it stays inside the window;
- the whole period after it must be M cycles with floor(M/2) high.

Three restarts at one M that do not start from three phases at least half a cycle apart also count as errors.

The count decks open count_gate 2.41 ns into the run, off the reference grid and so asynchronous to the clock, for 32 reference cycles (128 ns). The count is read just before the gate opens and, as in the band search, two reference cycles after the gate falls, less 0.2 ns for the logic's clock-to-output and setup. It is read once more a cycle later, where the search would open its next window, and must not have moved. The difference of the first two reads, modulo 1024, must lie within one edge of 128 ns times f/2. A read bit between 20% and 80% of vdd is a wrong count. freq_counter has no clear and came out of power-up at 1023 in every run so far, so the window wraps through 0, as a search window does wherever it starts.

The decks held a second window before commit 079d334. It repeated the first from the count that the first had left, and cost half of each deck (see CPU time).

The band search moves the DCO over the trial bands, so the count decks run at both ends of what it reaches. The slow deck runs at 2.5 GHz at every corner. The fastest trial the search can reach is band 0 at fine 32 (a band 64 just under 5.0 GHz at ff already leads to a trial of band 32 near 7.3 GHz). At ff, -20 C, the dco bench read band 0 at 13.93 GHz at fine 0 before the junction areas, so the fast deck there runs at 72 ps (13.89 GHz), the whole even period just above every trial. With the junction areas and the re-centred node load band 0 reads 12.81 GHz there (DCO notes, Junction areas), and the deck keeps its 13.89 GHz. At tt the fast deck keeps 6.49 GHz, since band 0 (about 9.6 GHz at -20 C) would need a step under 4 ps and more switching, and at ss the DCO tops out at 5.7 GHz (band 0, fine 0, 105 C), below the fast deck. Trials slower than 2.5 GHz, down to about 1.1 GHz (band 255 at tt, -20 C, in the dco bench), lie outside the decks.

The bench prints one figure a line:

| figure | meaning |
|---|---|
| modulus_errors | wrong periods, high times and runts, and restarts that miss their window, their edge of half or their next period; 0 passes |
| slow_read_0 to slow_read_2, fast_read_0 to fast_read_2 | the three reads of freq_count |
| slow_count, fast_count | edges of half counted in the window |
| count_errors | wrong counts, unsettled bits and a count that moved with the gate low; 0 passes |
| modulus_cpu_s, restart_cpu_s, slow_cpu_s, fast_cpu_s | CPU of each deck's ngspice, from the shell's times |
| modulus_run_ns, restart_run_ns, slow_run_ns, fast_run_ns | simulated time of each deck |

The bench exits 1 on any wrong period, restart or count, as it does when ngspice fails, a log shows a failed analysis or measure, or a figure is missing. The sign-off run then fails on the bench. DIVIDER_DECKS selects decks and DIVIDER_WINDOW_CYCLES shortens the windows, both for design runs only.

## Failures met

- The kit flops made the closed-loop deck unusable. DFFHQNx1 has no DC operating point in ngspice (the solver ends in NaN), and with its extracted parasitics one flop costs as much CPU as several hundred plain devices. The whole loop deck reached only 1.2 ns in 5 minutes with them (a phase run at tt, stopped). Both counters now use our own static flop, which has an operating point, and the kit ICG went with them.

- The first deck held the supply at vdd from t = 0 and failed its operating point (gmin and source stepping both gave up after 3 to 7 minutes). div_counter alone failed the same way, while div2_tspc alone converged only through gmin stepping. The supply now ramps from 0 V, so the operating point is trivial and power-up is part of the run.
- The count deck at 2.5 GHz first ran with a maximum step of 1/50 of the input period (8 ps) and stopped at 3.98 ns with "timestep too small" at the INVx4 input (drive), with KLU and without it. Moving the clock by 3.7 ps moved the stop by the same amount, and the same deck ran through with a 4 ps step. The bench now caps the step at 4 ps, which doubles the count deck's CPU time at 2.5 GHz.
- The count deck at 6.5 GHz (ff) stopped at 17.65 ns with "timestep too small" at an INVx4 internal node, whatever the solver, the trap damping (xmu 0.45) or the iteration limit (itl4 50). The pulse was written with a period of 153.846 ps, and the run went through once the period, delay and width were whole ps (154, 477 and 57 ps). The bench now rounds the input period to a whole even number of ps.
- KLU halves the CPU time of these decks against the default sparse solver (16.6 s against 29.9 s for the first nanosecond at tt), so the bench sets it.
- On the stated supply network the count decks stopped with "timestep too small" at node package: the slow deck with an 8 ps maximum step at 5.17 ns, and at 1.15 ns with reltol 1e-3 as well, and the fast deck with a 6 ps step and reltol 1e-3 at 2.99 ns (12 ns scratch runs at tt). The tile node rings with the package inductance at 22 GHz, and the dco bench stops at the same node at 8 ps. A larger step would save little, since the ringing holds the mean step near 4 ps, so the bench keeps the configuration's reltol and a maximum step of at most 4 ps.
- The restart deck at ff stopped at 4.39 ns, 34 ps after a rising edge of half, with "timestep too small" at node package and a 4 ps maximum step, in its first run. 12 ns scratch copies ran through at 3 ps (14.5 s of CPU) and at 2 ps (19.7 s), and the deck takes 3 ps. The clk_gate of the restart deck is closed, so the modulus deck's stop below may owe as much to div_counter's edges as to clk_gate's.
- The modulus deck at ff stopped at 1.53 ns, 0.5 ns after the clock started, with "timestep too small" at node package and a 4 ps maximum step, in its first sign-off run. The count decks of that run ran through, and their logs read 160 and 160 edges at 2.5 GHz and 415 and 416 at 6.49 GHz through the bench's own procs. It is the only deck with clk_gate open, whose 32 and 22 fin driver switches clk_out at 5 GHz, and its edges meet the tile's ringing there. Scratch copies ran 8 ns at 3 ps and at 2 ps, and the deck now takes 2 ps at every corner.

## Own gates in place of kit cells

The next-state gates and the output buffer of div_counter, and the clock gate, the synchroniser's true output and the read-out inverters of freq_counter, are drawn from our own devices (nmos_lvt and pmos_lvt, l=20n) in place of the kit cells named above. Each gate keeps the kit cell's topology and fin counts, read from the kit netlist with its parasitic networks collapsed. Parallel fingers with the same connections are drawn as one device with their fins added. The kit cells are rvt, and the own gates are lvt like the flops around them. Every internal net of a gate (stack nodes and the first stage of the XOR and XNOR) carries the 0.15 fF local wire load.

| kit cell | own gate | fins, p / n |
|---|---|---|
| INVx1 | inverter | 3 / 3 |
| INVx2 | inverter, two fingers drawn as one | 6 / 6 |
| BUFx2 | inverter into inverter | 2 / 2, then 6 / 6 |
| NOR2xp33 | series pull-up, parallel pull-down | 2 / 1 a device |
| NOR3xp33 | series pull-up, parallel pull-down | 3 / 2 a device |
| AOI22xp5 | two series pairs down, two parallel pairs up | 3 a device |
| XOR2xp5 | NOR2 of the inputs into an AOI21 (both inputs high, or the NOR) | NOR 3 / 2, AOI21 3 a device |
| XNOR2xp5 | NAND2 of the inputs into an OAI21 (either input high, and the NAND) | NAND 2 / 3, OAI21 3 a device |
| OAI31xp33 | three parallel pull-downs in series with a fourth, three series pull-ups beside a fourth | series pull-ups 3, the rest 2 |
| O2A1O1Ixp33 | an OAI21 with a fourth input, parallel below and in series above | 3 a device, 2 for the fourth pull-down |

A switch-level evaluation of each own gate against the collapsed kit netlist agrees on every input combination (a run-folder script). The OAI31xp33 and O2A1O1Ixp33 forms came with the restart input, and a switch-level evaluation of the netlist gives their functions on every input combination too. div_counter held 196 devices in place of 200 before the restart input, which brought it to 248, of which 100 sat in kit cells with 1,183 resistors and 774 capacitors. freq_counter keeps its 268 devices and loses 488 resistors and 255 capacitors. Every capacitor in the two counters now follows cap_scale.

The figures below come from benches/divider.tcl at tt, run by hand with the signoff tt header (7nm_TT, 25 C, reltol 1e-4), one deck a run (DIVIDER_DECKS), and with 4-cycle windows for the count deck (DIVIDER_WINDOW_CYCLES=4). The kit and own versions ran side by side in pairs (the two modulus decks together, then the two count decks), one thread each, on a machine shared with other runs. The circuit equations come from an operating point of the modulus deck with `rusage all`. Both versions keep the bench's kit INVx4 on clk.

| check | kit cells | own gates |
|---|---|---|
| M = 6, 5, 7, 8, 9, 10, 5, period in half cycles | every period exact | every period exact |
| high time in half cycles | floor(M/2) + 0.011 to 0.012 | floor(M/2) - 0.001 |
| modulus_errors | 0 | 0 |
| reads before, between and after two 4-cycle windows, 2.5 GHz input | 1023, 19, 39 | 1023, 19, 39 |
| f/2 edges in each window | 20 and 20 against 20.0, count_errors = 0 | 20 and 20 against 20.0, count_errors = 0 |
| modulus deck CPU (58.0 ns) | 412 s, 7.10 s a ns | 334 s, 5.76 s a ns |
| count deck CPU (52.6 ns) | 293 s, 5.57 s a ns | 231 s, 4.40 s a ns |
| circuit equations, modulus deck | 2,985 | 1,310 |

The high time moved by 0.012 half cycles (4.8 ps), which is the change in the difference between the rise and fall delays of div. The CPU time falls by about a fifth while the equations fall by more than half, because the device evaluations dominate and the device count hardly changes.

The full count deck (two windows of 32 reference cycles, 276.6 ns, 2.5 GHz input) has now run once at tt with the own gates, on a machine shared with other runs. It read 1023, 159 and 319, so 160 and 160 f/2 edges against 160.0 (count_errors = 0), in 1,101 s of CPU (3.98 s a ns).

The modulus deck asked ngspice for `rusage totaltime`, which prints nothing in ngspice 45, so modulus_cpu_per_ns was never printed. The deck now asks for `rusage time`.
