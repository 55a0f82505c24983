# Closed loop on transistors

The loop bench (`benches/loop.tcl`, bench `loop`) closes the PLL at N = 20 (5.0 GHz) at the corner that signoff gives it. It runs in three steps.

1. **DCO search.** The DCO with its code drivers, dco_buffer, a div2_tspc load and a ref_buffer runs alone with its codes from sources. Two bands at fine 32 give 1/f against the band, which is close to linear in the bank capacitance. The predicted band and its two neighbours are then measured, the one nearest 5.0 GHz is kept, and fine codes 16 and 48 in it give the fine step and the preset fine code. The same run measures the ref_buffer delay.
2. **Settling run.** The DCO and the dividers are behavioural, fitted to the search at this corner: the frequency is the line through the two fine codes, and div is the integrated phase divided by 20. The reference buffer, the TDC and the logic (through d_cosim) are the real ones. The loop closes from the preset codes with div 60 ps early at the TDC pins, and runs 72 reference cycles. This run gives the settling time, the lock decision and the frequency error.
3. **Transistor run.** The whole deck (`spice/pll_top.sp`), every analog block on transistors and the logic through d_cosim, starts from the preset codes. A short phase run in bypass finds where the div edges fall, the reference then takes one phase jump while the loop is still in bypass, and the loop closes with div 25 ps early. Ten reference cycles follow. This run gives the count of DCO edges in each div period, the sign of the first correction, the power and the spur.

`locked` is 1 only when the settling run locks (the lock detector asserted before the last 16 cycles and stayed asserted, and the last code is within one of 8) and the transistor run shows 20 DCO edges in every div period and a first correction of the right sign. `tclsh benches/loop.tcl whole` (`make loop-whole`) runs the whole deck instead of steps 2 and 3, closing from a 60 ps error for 72 cycles.

## Why two runs

The whole deck holds about 1,460 BSIM-CMG devices. Through OSDI each device evaluation costs about 17 us here, so one Newton iteration of the deck takes about 25 ms, and the deck runs at about 30 s of CPU a simulated ns at a 5 ps maximum step. A lock run from a 60 ps error needs about 290 ns, so the whole run takes about 2.5 hours a corner. That is over the 30 minutes a corner beyond which the specification lets the settling run and ten transistor cycles serve in its place, and it is over the CI time as well.

## Time step

The bench runs trap with a 5 ps maximum step, not 1 ps. At 1 ps the whole deck would take about 10 hours a corner. The step has a cost in accuracy that we measured on the DCO search deck at tt (band 30, fine 23):

| maximum step | DCO frequency |
|---|---|
| 1 ps | 4.99803 GHz |
| 2.5 ps | 4.99602 GHz |
| 5 ps | 4.98900 GHz |

The 5 ps deck runs the ring 0.18% slow. The search and both loop runs use the same step, so the preset matches the oscillator that the loop sees, and the loop removes the offset in any case. The fine step and the spur carry the same kind of error and are not corrected for it.

## Failures met

- The ring has no stable operating point. On the whole deck, with its 15,000 equations, gmin stepping failed and source stepping had not converged after several minutes. Every run now starts with `uic` from preset ring voltages (0, vdd, 0).
- Kit flops in the counters (DFFHQNx1 with its extracted parasitics) have no DC operating point in ngspice and slowed the whole deck to 1.2 ns in 5 minutes. The counters now use our own static flop (see `doc/divider.md`).
- With the logic in the deck, XSPICE cut the truncation tolerance to 1, and the mean step fell to 1.4 ps with a third of the points rejected (62 s a simulated ns). `.options xtrtol=7` restores the analog default and brings the deck to about 20 to 30 s a ns.
- KLU, and maximum steps of 10 ps or more, stopped the deck with a time step too small within the first few ns. The bench uses the default solver and 5 ps, and reruns a deck once at half the step if it still stops.
- The behavioural phase was first integrated in whole DCO cycles, which reach about 1,500 over a run. Against a relative tolerance of 1e-3 that is more than a cycle of error, so the settling run integrates only the offset of the divided phase from the reference, which stays below 0.1 cycle.

## Results

RESULTS
