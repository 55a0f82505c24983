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

## Keeper nodes at ff

With the dummies loaded, the settling run at ff in the CI run of b3c24bc
stopped at 39.34 ns with "Timestep too small ... cause unrecorded".
We copied that deck to a scratch folder and ran it with the logging wrapper
(scratch runs base, a and c, not kept). The stop is on the rising div edge
just ahead of the reference edge at 39.35 ns, 15 ps before the reference
source starts to rise.
Because the step control does not see the TDC (see Cause above), the solver
was taking 7 to 10 ps steps there. At the last accepted point (39.3361 ns)
div was at 0.57 V and the first line cell was part way through its
transition (xline0.mid at 0.28 V, tap_0 at 0.10 V), and the next step of 7.4 ps held the rest of it.

- On that step the Newton iterates overshoot at the head of the line (tap_0
  at 1.48 V and xline0.mid at -0.45 V on the second iterate). The error then
  runs down the line by about one cell every two iterates (xline1.mid at
  -2.21 V, xline2.mid at -2.33 V, xline4.mid at 2.01 V). sample_clk is low,
  so every sampler is transparent and the error reaches the master nodes
  through the pass gates.
- The keepers of tdc_sampler and tdc_retime were clocked inverters, a stack
  of two devices to each rail. The middle node of a stack floats whenever
  both its devices are off, and then only its 0.15 fF holds it. Before the
  edge master_hold of all 16 samplers was floating at 0.79 V, above vdd.
- In xsample2 the iterates of master_foot went -1.7, -3.1, +5.0, -1.8, -4.8
  and -2.6 V, then 69 V on the fifteenth, with master_hold at 10 V. On the
  next iterate vdd and vss moved by 4 V, and from the 34th every node was
  NaN. Every retry starts from that iterate, so the step was cut to 1.25e-23 s.

The net that ran away is master_foot of xsample2, a node that the keeper
leaves undriven for part of each cycle. On the driven nets the overshoot
died out (from the sixth iterate tap_0 stayed between 0.53 and 0.57 V), and
it was the floating keeper nodes that turned it into a stop.

## Fix

The two middle nodes of each keeper are joined into one net (master_feedback
and slave_feedback in both flops). The keeper then becomes an inverter that
drives its output at all times and a pass gate with the clocks of the old
stack, which closes the loop in the hold phase. The devices, their sizes and
their clocks are unchanged, and in the hold phase the path from each rail to
the latch node is still two 1-fin devices in series. The joined net is a
local net and carries 0.15 fF, where each of the two stack nodes had 0.15 fF.
Method, tolerances, maximum step and the deck are unchanged, and
benches/loop.tcl was not edited.

The tdc bench reads the same figures with the new keepers at all three
corners (10.03 / 10.59 ps at tt, 14.54 / 14.87 ps at ss, 7.35 / 7.85 ps at ff,
code 8 at zero error), since the same devices load the master, tap and clock
nets as before.

## Runs

Every run below is the settling deck of the CI run at its corner (ff: band
74, fine 43, closing at 27.35 ns; tt: band 31, fine 45) with its include
paths and stop time changed: trap, trtol 1, reltol 1e-4 and a 10 ps maximum
step. The runs went two at a time on the shared machine (ngspice analysis
time, one thread).

| Run | Cells | Options | Stop | Result | CPU time |
| --- | --- | --- | --- | --- | --- |
| base, a, c | old keepers | as in CI | 40 ns | stops at 39.3361 ns | |
| b | old keepers | chgtol=1e-16 | 45 ns | runs | 868 s (19.3 s a ns) |
| d | new keepers | as in CI | 45 ns | runs | 272 s (6.0 s a ns) |
| ff_full | new keepers | as in CI | 427.6 ns | runs | 2,521 s (5.9 s a ns) |
| tt_full | new keepers | as in CI | 428.0 ns | runs | 2,385 s (5.6 s a ns) |
| ss_full | new keepers | as in CI | 428.3 ns | runs | 2,343 s (5.5 s a ns) |

A charge tolerance scaled to the TDC's nodes also carries the old cells past
the stop, because the step then shrinks through each transition, but it
triples the cost of the run, so we did not take it.

The figures below were read from the full runs with the loop bench's own
procedures. The CI columns are the settling runs of b3c24bc with the old
keepers.

| Figure | ff, new | tt, new | tt, CI | ss, new | ss, CI |
| --- | --- | --- | --- | --- | --- |
| Phase error at closing | 60.66 ps | 60.69 ps | 60.62 ps | 61.53 ps | 61.34 ps |
| Lock decision | ok, locked = 1 | ok, locked = 1 | ok, locked = 1 | ok, locked = 1 | ok, locked = 1 |
| Lock asserted after closing | 280.0 ns | 264.0 ns | 244.0 ns | 260.0 ns | 264.0 ns |
| Settled (first cycle that stays within one code of 8) | 156.0 ns | 140.0 ns | 120.0 ns | 136.0 ns | 140.0 ns |
| Final code | 8 | 8 | 8 | 8 | 8 |
| Frequency error, last 16 cycles | 0.08 ppm | 12.69 ppm | 12.69 ppm | 22.70 ppm | 64.16 ppm |

At tt the codes of the two runs agree on 88 of the 100 cycles and differ by
one code on the others, where the phase sits on a TDC threshold.

Run e repeats run d to 39.5 ns with the logging wrapper. Between 39.30 and
39.50 ns no device saw a terminal beyond 0.9 V in any Newton iterate except
the output of the line's last dummy cell (tail, 0.90 V at 39.46 ns).

The transistor run of the CI deck at ff was also repeated with the new
keepers (run ff_check, 67.6 ns, 2,718 s). Read with the bench's procedures it
gives the same codes (14 down to 9), check ok, -978.0 ppm, 25.748 mW and a
spur of -57.11 dBc, against -977.9 ppm, 25.748 mW and -57.12 dBc from the CI
deck's own waveform, which the bench never printed because it stopped at the
settling run.

These are scratch runs, not the loop bench. Its search and bypass deck at ff
were not rerun with the new keepers, and no bench run has printed the ff
figures yet.

## Open points

- tail, the output of the dummy cell at the end of the delay line, is now
  the net nearest the limit. It carries the 0.15 fF of one cell, as the rule
  gives for a net with one cell on it.
- div_counter and clk_gate keep clocked-inverter keepers with the same kind
  of stack nodes. They are not in the settling deck, and the transistor run
  at ff passed with them, but they can fail in the same way.
