# Closed loop on transistors

The loop bench (`benches/loop.tcl`, bench `loop`) closes the PLL at N = 20 (5.0 GHz) at the corner that signoff gives it. It runs in three steps.

1. **DCO search.** The DCO with its code drivers, dco_buffer, a div2_tspc load and a ref_buffer runs alone with its codes from sources. Two bands at fine 32 give 1/f against the band, which is close to linear in the bank capacitance. The predicted band and its two neighbours are then measured, the one nearest 5.0 GHz is kept, and fine codes 16 and 48 in it give the fine step and the preset fine code. The same run measures the ref_buffer delay.
2. **Settling run.** The DCO and the dividers are behavioural, fitted to the search at this corner: the frequency is the line through the two fine codes, and div is the integrated phase divided by 20. The reference buffer, the TDC and the logic (through d_cosim) are the real ones. The loop closes from the preset codes with div 60 ps early at the TDC pins, and runs 90 reference cycles. This run gives the settling time, the lock decision and the frequency error.
3. **Transistor run.** The whole deck (`spice/pll_top.sp`), every analog block on transistors and the logic through d_cosim, starts from the preset codes. A short phase run in bypass finds where the div edges fall, the reference then takes one phase jump while the loop is still in bypass, and the loop closes with div 40 ps early. Ten reference cycles follow. This run gives the count of DCO edges in each div period, the sign of the first correction, the power and the spur.

`locked` is 1 only when the settling run locks (the lock detector asserted before the last 16 cycles and stayed asserted, and the last code is within one of 8) and the transistor run shows 20 DCO edges in every div period and a first correction of the right sign. `tclsh benches/loop.tcl whole` (`make loop-whole`) runs the whole deck instead of steps 2 and 3, closing from a 60 ps error for 90 cycles. It has not been run to the end.

## Why two runs

The whole deck holds about 1,460 BSIM-CMG devices. Through OSDI each device evaluation costs about 17 us here, so one Newton iteration of the deck takes about 25 ms. At the bench's 2.5 ps maximum step and the relative tolerance of 1e-4 that the configuration sets, the deck runs at 49 to 60 s of CPU a simulated ns at tt. A lock from a 60 ps error needs about 340 ns, so the whole run would take about 5 hours a corner. That is over the 30 minutes a corner beyond which the specification lets the settling run and ten transistor cycles serve in its place, and it is over the CI time as well.

## Time step

The bench runs trap with a 2.5 ps maximum step, not 1 ps. At 1 ps the transistor run alone would take about 2.5 hours at tt. At 5 ps trap stopped the deck now and then with a time step too small. The step has a cost in accuracy that we measured on the DCO search deck at tt (band 30, fine 23):

| maximum step | DCO frequency |
|---|---|
| 1 ps | 4.99803 GHz |
| 2.5 ps | 4.99602 GHz |
| 5 ps | 4.98900 GHz |

At 2.5 ps the ring runs 0.04% slow, and at 5 ps 0.18% slow. The search and both loop runs use the same step, so the preset matches the oscillator that the loop sees, and the loop removes the offset in any case. The fine step and the spur carry the same kind of error and are not corrected for it.

## Failures met

- The ring has no stable operating point. On the whole deck, with its 15,000 equations, gmin stepping failed and source stepping had not converged after several minutes. Every run now starts with `uic` from preset ring voltages (0, vdd, 0).
- Kit flops in the counters (DFFHQNx1 with its extracted parasitics) have no DC operating point in ngspice and slowed the whole deck to 1.2 ns in 5 minutes. The counters now use our own static flop (see `doc/divider.md`).
- With the logic in the deck, XSPICE cut the truncation tolerance to 1, and the mean step fell to 1.4 ps with a third of the points rejected (62 s a simulated ns). `.options xtrtol=7` restores the analog default and brings the deck to about 20 to 30 s a ns.
- KLU, and maximum steps of 5 ps or more, stopped the deck with a time step too small within the first few ns. The bench uses the default solver and 2.5 ps, and reruns a deck once at half the step if it still stops. The DCO search at ff stopped at both 2.5 and 1.25 ps in the run of 9f5a67a (node xdco.ring_1), so the loop bench has no figures at ff yet.
- The DCO search first fed the ring from an ideal supply, while pll_top feeds it through 0.25 Ohm of grid. The ring is starved, so the grid drop alone slowed it by 2.1% at ss in the transistor run of 9f5a67a, and the loop started that run well out of lock (codes 9, 2, then 0). The search now has the same grid and decoupling, which moves the tt preset from band 30, fine 26 to band 29, fine 27.
- The first sign check read the fine code after one cycle. With e = +1 the proportional step (Kp = 0.63) can leave the integer code where it was, and the ss run of 9f5a67a read 26 to 26. The transistor run now closes from 40 ps, so e is 3 or more at every corner, and a Tcl error in the same check, which stopped the bench, was mended.
- Bands 0 and 32 first predicted the band, but band 32 runs below 3 GHz at ss and gave too few edges in the window. The search now takes secant steps from bands 0 and 8.
- The behavioural phase was first integrated in whole DCO cycles, which reach about 1,500 over a run. Against a relative tolerance of 1e-3 that is more than a cycle of error, so the settling run integrates only the offset of the divided phase from the reference, which stays below 0.1 cycle.

## Results

The runs below are from the loop bench in `.ci/run` of 9f5a67a, before the changes listed above. The bench as it now stands has not been run through to its figures at any corner.

| figure | tt | ss | kind |
|---|---|---|---|
| preset band, fine, fine step | 30, 26, 2.33 MHz | 3, 26, 3.12 MHz | schematic |
| ref_buffer delay | 14.6 ps | 17.9 ps | schematic |
| settling run: first TDC code, phase error at closing | 14, 61.1 ps | not analysed | fitted model |
| settling run: cycles to stay within one code | 30 (124 ns) | | fitted model |
| settling run: lock detector asserted | 249 ns after closing, held to the end | | fitted model |
| settling run: frequency error, last 16 cycles | -23 ppm | | fitted model |
| transistor run: DCO edges in each div period | 20 in all 8 whole periods | 20 in all 8 whole periods | schematic |
| transistor run: TDC codes after closing | 10 1 0 0 0 0 0 0 0 0 | 9 2 0 0 0 0 0 0 0 0 | schematic |
| transistor run: DCO against 5.0 GHz | -2.05% | -2.1% | schematic |
| transistor run: supply power | 15.8 mW | 9.34 mW | schematic |
| transistor run: spur at 250 MHz offset | -59.5 dBc | -56.6 dBc | schematic |

The transistor runs at tt and ss were read again after the run with the mended sign check: the first error was +2 at tt (fine code 26 to 27) and +1 at ss (fine code 26 to 26, so no step in the integer code yet). Both runs started about 2% slow, so the TDC ran to code 0 within two cycles and the runs show the count and the sign only, not a loop held in lock. The power and spur above were taken over that slipping run.

The TDC codes of the settling run at tt were 14 14 14 13 12 11 11 10 9 9 9 8 8 8 8, then 7 for 8 cycles, 6 for 7 cycles (cycles 24 to 30), 7 for 22 cycles and 8 to the end with one stretch of 7. The overshoot to 6 is the integrator unwinding after the large first error, and the long stays at 7 are the TDC dead zone (see `doc/loop_steps.md`).
