# Loop development steps

## Stand-in loop, lock from preset codes

A development deck closed the loop around the RTL (through spice/logic_cosim.sp and d_cosim) with behavioural stand-ins, before the loop model of `doc/model.md` ran. It was not the model and not the product, and it was removed once the model ran.

- The DCO is f = 5.0 GHz·(1 - 6.5e-4·(fine - 33.5))·(1 - 0.0205·coarse). A B-source integrates f/20 on a 1 F capacitor, so the node holds the divided phase in cycles, and a tanh of its sine gives div.
- The TDC is XSPICE: 16 buffers of 10 ps on div, 8 on the reference, 16 d_dff samplers on the delayed reference edge and 16 retiming d_dff on the falling edge of ref_clk.
- The reference is a 250 MHz pulse with 30 ps edges through 1 kOhm. Reset is released at 1 ns and CTRL is set to lock on the edge at 10 ns, so the first sample in lock is at 10 ns.
- Preset codes are the reset values (coarse 0, fine 32), so the DCO starts 975 ppm fast and the loop must also find the fractional code 33.5. The div phase starts about 60 ps early.

Results, trap, 1 ps maximum step, 500 ns, 87 s of wall time:

| quantity | value |
|---|---|
| first TDC code in lock | 13 (div about 55 ps early) |
| first cycle with \|e\| <= 1 from then on | cycle 20 (90 ns) |
| 4-cycle frequency within ±500 ppm | from the window at 64 ns (cycle 14) |
| locked asserted | 219 ns, 52 cycles after the first sample |
| TDC code, last 16 cycles | 8 to 9 |
| mean fine code, last 16 cycles | 33.52 (33.5 needed) |
| mean frequency, last 16 cycles | -6 ppm against 5.0 GHz |

The code decays from 13 to 9 over 20 cycles, as the 1.5 MHz zero (106 ns) sets, and the sigma-delta then dithers the fine code between 33 and 34. The frequency figure comes from the stand-in phase node over 64 ns, so it is the behavioural loop at first-cut gains (G = 0.26), not a transistor result.

## TDC, reference buffer and logic on transistors

The settling run of the loop bench is the second step: the TDC, its reference path and the reference buffer are transistors, the logic runs through d_cosim with the measured gains, and only the DCO and the dividers are behavioural, fitted to the DCO search at the corner. A first run at tt (72 cycles, 5 ps maximum step, preset band 30 and fine 23) showed:

- The code falls from 14 to 8 in 11 cycles, and the loop then overshoots to code 6 for seven cycles (cycles 22 to 28) before it sits at 7 and finally 8.
- The overshoot comes from the integrator, which gathers about 0.9 fine LSB while the error is large and must then unwind. The long stay at code 7 is the TDC dead zone, because the half-LSB offset at tt puts the centre on the boundary between codes 8 and 9.
- |e| stays within 1 from cycle 29, so the lock detector asserts at cycle 61, too late to hold 16 cycles in a 72-cycle run. The frequency over the last 16 cycles was -21 ppm.

The run was lengthened to 90 cycles.

## Everything on transistors

The third step swaps the DCO, the dividers and the code drivers for their transistors together, in the transistor run of the loop bench. A step with the DCO alone on transistors and behavioural dividers was not run. What this step showed is in `doc/loop.md`.

## Known start-up details

- Until the first input event the d_cosim outputs read 0 V, so the stand-in DCO runs at fine 0 for the first nanosecond. The rst_n edge at 1 ns ends this.
- The 60 ps was set by the initial phase and the bridge thresholds. With 0.5·vdd thresholds the lock point is div early by 0 to 10 ps (half a TDC LSB), because the reference path has 8 cells and tap k follows k + 1 cells.
