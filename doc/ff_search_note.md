# DCO search at ff

The DCO search deck of the loop bench runs the DCO with its code drivers, the dco_buffer and a div load, fed through the 0.25 Ohm grid with 50 pF on vdd_dco and 20 pF on vdd. The ring starts from `.ic` with `uic`, and every frequency is a 5 ns trap run at a 2.5 ps maximum step. The same deck measures the ref_buffer delay, so it also holds a 250 MHz pulse source with 30 ps edges, 1 kOhm into the ref_buffer, and one tdc_cell (xref_load) on ref_clk in place of the first cell of the TDC reference path.

At ff (0.735 V, -20 °C, res_scale = cap_scale = 0.85, wire_scale = 1, reltol 1e-4) trap stopped this deck with a time step too small just after the corner at the end of the reference's falling edge (3.03 ns).

## Failure

In the run at this commit the search measured bands 0, 8, 96 and 70 and stopped in its next secant step, band 71 at fine 32, with `Timestep too small; time = 3.03342e-09, timestep = 3.125e-24: trouble with node "vdd"`. Band 71 run alone at 2.5 ps stops at the same point. The step limit and the iteration limit are not what fails:

- With itl4 raised to 100 the run stops at the same time point.
- With `set ngdebug` ngspice reports `non-convergence, node vdd is nan` before it gives up.

## Cause

ref_load, the output of xref_load, had no capacitor on it. Its only charge was on the drains of two small inverters (3 P and 2 N fins). To see what happened there we wrapped the kit's bsimcmg.osdi in a scratch library, outside the repository, that logs the terminal voltages of every BSIM-CMG evaluation.

- At 3.0334 ns, 3.4 ps after the corner of the falling edge, xref_load switches and ref_load falls from 0.80 V to 0.20 V within one 1.7 ps step.
- On the next step (2.5 ps) the Newton iterates on ref_load go 0.20, -0.48, 0.46 and -0.93 V, and the fifth jumps to 27.9 V. At that voltage the gate current of the output pmos is 13 kA, and within about 40 iterations ref_load reaches 99 V and every node voltage is NaN.
- The BSIM-CMG model loaded through OSDI does no voltage limiting, so nothing pulls such an iterate back, unlike ngspice's built-in MOS models.
- ngspice then retries at an eighth of the step, but each retry starts from the last Newton iterate, which is NaN. Every retry fails the same way down to 3e-24 s, so no maximum step can help. The node named in the message is where the convergence check met the first NaN (vdd in this deck, package with the tile supply below), not the node that diverged.

## Fix

ref_load now carries 0.45 fF·cap_scale·wire_scale, the wire of the first reference tap in the TDC, which xref_load stands for. The rule that every net carries its wire load called for it in any case. Method, tolerances and steps are unchanged.

With the capacitor no BSIM-CMG device in the band 71 run saw a terminal voltage above 1 V in any Newton iterate (0 of 429 devices over the 5 ns). Without it, 53 iterates took a terminal of the output pmos of xref_load above 0.9 V, one at the 1.03 ns edge and 52 at 3.036 ns.

## Runs

Every run is at ff as above, trap, uic start, fine 32 unless stated. The tile supply is the stated network that the decks now have: an ideal source into a tile node through 50 mOhm·res_scale and 50 pH, the same on vss (tile_vss, the blocks' vss), 0.25 Ohm·res_scale from the tile node to vdd_dco and to vdd, and the decoupling returned to tile_vss.

| deck | supply | step | without the capacitor | with the capacitor |
|---|---|---|---|---|
| full search | grid | 2.5 ps | stopped at band 71, 3.03342 ns (vdd) | completed: band 71, 5.0362 GHz at fine 16, 4.9907 GHz at fine 48, ref_buffer delay 12.2 ps |
| band 71 alone | grid | 2.5 ps | stopped at 3.03342 ns (vdd) | completed, 5.0134 GHz |
| band 71 alone | grid | 1.25 ps | completed, 5.0150 GHz | not run |
| band 96 alone | grid | 2.5 ps | completed, 4.0398 GHz | measured inside the full search |
| band 71 alone | tile | 2.5 ps | stopped at 3.03328 ns (package) | completed, 4.9925 GHz |
| full search | tile | 2.5 ps | not run | completed: band 71, 5.0173 GHz at fine 16, 4.8338 GHz at fine 48, ref_buffer delay 13.0 ps |

The stop at 1.25 ps and at band 96 seen in earlier runs did not recur at this commit. The failure needs one bad Newton iterate, so which band and step meet it depends on the exact time points.

The capacitor holds on the tile supply, but the search figures there are not yet usable. With `uic` the supply nodes start at 0 V and ring through the 50 pH. At band 71, vdd_dco against tile_vss swung from 0.48 to 1.16 V between 0.1 and 0.6 ns and from 0.64 to 0.87 V over the measured cycles (0.6 to 3 ns), and tile_vss moved by ±70 mV. It was within 0.723 to 0.727 V only after 3 ns. The fine step from the tile search (5.73 MHz) is four times the one from the grid search (1.42 MHz), which we put down to this ringing. Decks on the tile supply need the supply charged at t = 0 or a longer settling time before the measured cycles.

## Start from a DC operating point

Without `uic`, the `.ic` lines clamp the three ring nodes at 0, vdd and 0 during the operating point and release them at t = 0. This start does not reach the 3.03 ns edge.

- In the full search with the capacitor, all 11 analyses stopped. In 5 the operating point failed (gmin and source stepping), and in 6 gmin stepping converged and the first time point failed.
- The wrapper showed why. On the third operating-point iteration the code driver outputs sit near ±29 V, and at band 8 the first transient iteration started from vdd_dco near -16 kV. This is the same missing limiting, with no capacitance at all to hold the nodes.
- Band 71 alone from the operating point failed without the capacitor and completed with it (5.0090 GHz, against 5.0134 GHz from uic). A capacitor is open in the operating point, so we take this difference as chance.

These runs were made on the search deck as it then stood. The search decks now start from an operating point with the ring nodes held near mid-supply, and every net carries a capacitor; the decks with the dividers and the logic power up from 0 V (`doc/loop.md`).

## Open points

- Any node with only device charge on it can set off the same runaway in trap. Every other net of the search deck has a capacitor or a 1 kOhm path to a source, and the 0 of 429 count above is for band 71 only.
- Gear was not run here.
- The 0.09% between the uic and operating-point starts at band 71 was not looked into.
