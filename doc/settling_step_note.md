# Settling run time step

The settling run of the loop bench closes the loop on the transistor TDC and
reference buffer, with the RTL in d_cosim and the DCO and dividers as a
B-source phase integrator. It has no ring, so its maximum step is not set by
accuracy. Until now it ran at a 2.5 ps maximum step with trtol raised to 7
(`xtrtol=7`), and at 10 ps or 50 ps it stopped near the first reference edge
with "Timestep too small ... cause unrecorded".

## Cause

The stop comes from the transistor part alone. A deck with only the supply
grid, the reference PWL, ref_buffer and the TDC delay line and reference path
(no logic, no B-sources, no samplers) stops at 10 ps with the same collapse
of the step, also with gear instead of trap and with reltol 1e-3. The whole deck stops at 10 ps
with 20 pF on vdd as well. The failing runs show the mechanism:

- The step control does not restrain the step while the TDC switches. With
  trtol at 7 and the default chgtol of 1e-14 C, which is above the charge of
  the 0.15 to 1 fF nodes of the cells, the step grows to the maximum inside
  a gate transition. At a 2.5 ps maximum step one point of 4,863 in the
  first 12 ns was rejected, so the maximum step was doing the control.
- At 10 ps one step takes a whole delay-line stage from rail to rail (tap_0
  went 0, 0.27, 0.63 and 0.70 V on successive points) and Newton fails on
  the next step. No retry converges after that: the step is cut down to
  1.25e-23 s and the run stops, with no node or device recorded.

The div edge of the B-source carries no breakpoint, so a large step can also
land straight on it. That is what stops the run at 20 ps and 50 ps below.

## Fix

The settling deck drops `xtrtol=7` and keeps the trtol of 1 that ngspice sets
for a deck with XSPICE devices, and its maximum step goes from 2.5 ps to
10 ps. trap and reltol 1e-4 are unchanged. The change is inside
`settling_deck` in the loop bench: the `.options` line of the deck no longer
uses the shared `options` variable, and its `tran` line no longer uses
`max_step`. The transistor decks keep both. Because the deck no longer holds
the shared maximum step, a settling run that stops is reported as it is and
is not run again at half the step.

The options tried on the first 12 ns of the deck (one thread, at tt):

| Options | Maximum step | Result | CPU a simulated ns |
| --- | --- | --- | --- |
| trap, xtrtol=7 | 2.5 ps | runs | 8.2 s |
| trap, xtrtol=7, chgtol=1e-16 | 10 ps | runs | 6.7 s |
| trap, xtrtol=7, chgtol=1e-16 | 50 ps | stops at 2.89 ns | |
| trap (trtol 1) | 10 ps | runs | 3.3 s |
| trap (trtol 1) | 20 ps | stops at 0.90 ns | |
| trap (trtol 1) | 50 ps | stops at 0.89 ns | |
| trap (trtol 1), chgtol=1e-16 | 20 ps | runs | 10.5 s |

Over the whole 90-cycle run (385 ns) the new deck took 1082 s of CPU, or
2.8 s a simulated ns, against the 7.7 s a ns measured before on the 2.5 ps
deck. The CPU time of the 2.5 ps comparison run below was not recorded.

## Comparison

Both 90-cycle runs (385 ns) were made with the settings of the typical
corner (band 29, fine 27, f16 5.0130 GHz, f48 4.9385 GHz, ref_buffer delay
14.6 ps, 60 ps phase error at closing).

| Figure | 2.5 ps, xtrtol=7 | 10 ps, trtol 1 |
| --- | --- | --- |
| Phase error at closing | 61.15 ps | 61.02 ps |
| Codes of the first 30 cycles | 14 13 12 10 9 7 6 5 4 3 3 2 2 2 1 (x11) 2 2 2 2 2 | the same |
| Cycles with another code | | 11 of 90, each by one code |
| Final code | 8 | 8 |
| Settled (index in the codes) | 55 | 54 |
| Lock asserted after closing | 349.0 ns | 345.0 ns |
| Lock decision | asserted too late to hold the window | the same |
| Frequency error, last 16 cycles | +32.9 ppm | -48.2 ppm |

The codes are identical for the first 30 cycles. After that the loop walks
the phase slowly across the TDC thresholds, and on the cycles where the phase
sits on a threshold the two runs decide one code apart (cycles 30, 40, 54,
67 to 70 and 75 to 78). The divided phase of the two runs, compared at every
reference edge, never differs by more than 3.7 ps, less than one TDC stage.
The lock instant moves by exactly one reference period. The frequency error
over the last window is set by how often the fine code dithers between 7 and
8 there, and both values are well under the 465 ppm of one fine step. We did
not run a 1.25 ps reference, so how much of this spread the 2.5 ps run itself
carries is not known.

## Supply network

The same deck was run with the supply that it will get: an ideal source to a
tile node through 50 mOhm and 50 pH on vdd and on vss, then 0.25 Ohm to vdd
and 20 pF on vdd. At 10 ps with trtol 1 it ran the 90 cycles without a stop
in 1314 s of CPU, or 3.4 s a simulated ns. Its codes are the same as those of
the 10 ps run without the network on every cycle, and so are the lock instant
(345.0 ns after closing) and the frequency error over the last 16 cycles
(-48.2 ppm). Its phase error at closing was 61.18 ps.

## At ff

In the loop bench the settling run at ff stopped with a time step too small
just after falling reference edges: at 3.08 and 4.05 ns with the register
writes on edges 1 ns apart, and at 15.58 ns with them 4 ns apart. It stopped
at 10, 7 and 5 ps alike, and at 5 ps with xtrtol=7. Only 2.5 ps with
xtrtol=7 ran, over the 8 ns tried, at 8 s of CPU a simulated ns with other
runs on the machine, which would take the run to about an hour.

The cause was one net. A scratch wrapper around the OSDI library logged the
terminal voltages of every model evaluation. On the failing step the output
of the reference dummy cell ref_dummy_5, loaded by 0.15 fF (0.13 fF at ff),
went -0.99, +4.99, -11.1 and 3,423 V over successive Newton iterates, and the
neighbouring nets followed to NaN. The kit's models do no voltage limiting, so
nothing pulled the iterates back. Each dummy now carries the 0.45 fF of a tap,
since it copies a line cell, and the deck ran the first 40 ns at 10 ps at ff
(314 s of CPU). With the dummies removed, as a check of the diagnosis, the
deck ran past 15.58 ns and stopped at 25.38 ns at the head of the delay line,
so other nets of the TDC are close to the same limit at ff.
