# Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of dhara-tile is an estimate. It is built from three simulated sensitivities of the ring on transistors and a linear model of the loop:

- the ring's impulse sensitivity function (ISF), from small charge kicks in one transient;
- the noise current that the devices inject into a ring node, from .noise at bias points over one cycle;
- the loop's transfer functions with the reset gains of the RTL, which shape the ring's noise and add TDC quantisation, fine-step quantisation through the sigma-delta and reference buffer jitter.

The bench (`benches/jitter.tcl`) builds its decks from `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` at the corner that it is given, runs at most two at a time, and passes the files that the decks write to `scripts/jitter_budget.py`, which prints `jitter_rms_ps` and the share of each source. The jitter is integrated from 10 kHz to 100 MHz at 5.0 GHz.

## Ring sensitivity

The deck is the DCO search deck of the loop bench: the DCO with its code drivers, dco_buffer and a closed clk_gate as its load, on the stated supply network, codes from sources through 1 kOhm, and an operating point with the ring nodes held at 0.45, 0.55 and 0.5 of vdd. The logic's pulse load is left out, because it would modulate the phase at 250 MHz. The band is the one that serves 5.0 GHz at the corner (31 at tt, 5 at ss, 74 at ff) with the fine code at 32.

The unkicked run comes first, 18.8 ns long (trap, 2 ps maximum step). The kicked run is the same deck with 26 current triangles of 2 ps base into ring_out, placed on the unkicked run's rising edges of ring_out: kick k falls in the period that starts 3k periods after the first edge past 2 ns, at the fraction frac(0.618k) of it, so the phases spread over the cycle at whatever frequency the ring runs. Every fourth kick carries 20 fC and the others 10 fC, about 1% of the node's charge swing. Every crossing of the three ring nodes at vdd/2 in the kicked run is compared with the same crossing in the unkicked run. The lasting shift of a kick is the mean delay of the crossings from one period after it up to the next kick, less the same mean before it.

The 20 small kicks are fitted with a Fourier series of five harmonics, in rad/C. The doubled kicks are compared with that fit at their own phases, and the budget fails when they stray by more than 15% of the fit's rms. Γ is normalised by q_max = C·V, with C the small-signal capacitance of ring_out at 5 GHz, the ring's frequency, averaged over four bias points and V the swing of ring_out. The budget itself uses the phase shift per coulomb and does not depend on that normalisation.

A 2 ps maximum step moved the shifts of four kicks at ss by 0.01 to 0.03 ps (about 5%) against 1 ps, in a short pair of runs. The delay of single crossings scatters by about 0.02 ps, against kick shifts of 0.1 to 0.9 ps.

The first version spaced the kicks by a fixed 2.618 periods of 5.0 GHz. At tt and ss that spread the phases, but at ff the ring's 5.017 GHz made the step 0.627 of a cycle, close to 5/8, and the kicks fell on eight phases. The doubled kicks landed on two of them with no small kick near, and strayed from the fit by 74% of its rms. The kicks are now placed on the measured edges.

## Device noise

The unkicked run gives 16 bias points, evenly spaced over the last whole cycle before the first kick. Each is its own deck, run one at a time beside the kicked run. The three ring nodes are held by sources at the run's voltages, and .noise (10 kHz to 10 GHz, two points a decade) gives the current into the source on ring_out through a 1 Ohm transresistance. The kit's BSIM-CMG models through OSDI give both thermal and flicker noise there. The density is split into four groups: the pull-down, pull-up and header of the stage that drives ring_out, and the rest (bank cells with their plate resistors, the next stage's gate and the buffer input). For each group and bias point the white density is read at the ring's frequency and the flicker coefficient is the excess over it at 10 kHz, times 10 kHz.

Each operating point with the ring held needs gmin stepping, and a bias point costs about 8 s of CPU at ss and 15 s at tt, so the points are few. At ff one operating point failed in every stepping method until the supply network's nodes were given their levels as a nodeset, which the decks now carry. Another failed even so, and converged with 1 GOhm from every node to ground (rshunt) in place of 1 TOhm. A point whose operating point fails is now run once more that way. The shunt adds about 2e-29 A²/Hz at ring_out, against 1e-22 A²/Hz and more from the devices.

## Phase noise of the free ring

The sources are cyclostationary, so each group's density at the bias points scales the ISF (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, February 1998). With h(x) the phase shift per coulomb at phase x, W(x) the white density and K(x) the flicker coefficient, the single-sided phase noise of the free ring at offset f is

    S_phi(f) = 3 * sum over groups of [ mean(h^2 W) + mean(h sqrt(K))^2 / f ] / (2 pi f)^2

The factor 3 stands for the three nodes, whose sources are independent and whose ISFs are the same shifted by a third of a cycle. Groups are summed apart because the pull-up and pull-down are active where h has opposite signs, and their flicker must not cancel. The output's time error is S_phi/(2π f_ring)².

## Loop

The loop is taken in sampled form at the reference period T = 4 ns, with the reset gains of the RTL (KP = 2569/4096, KI = 1550/65536, as rtl/loop_gains.svh derives them at tt) and the gain of the corner, G = (fine step/5.0 GHz)·T/τ:

    L(z) = G (Kp + Ki/(1 - z^-1)) z^-2 / (1 - z^-1)

The two delays are the register from sample to code and the DCO's integration over the next cycle. At α = 0.124 and a 1.5 MHz zero this gives 8.0 MHz and 63°, as designed. Normalisation is not built, so α at a corner is Kp·G. The sources and their shaping, as single-sided densities of the output's time error, are:

| source | density | shaping |
|---|---|---|
| ring | S_phi/(2π f_ring)² | 1/(1+L) |
| TDC quantisation | τ²/12 · 2T | L/(1+L) |
| fine-step quantisation | (Δf/f · T)²/12 · 2T | 1/(1+L), the sigma-delta's (1 - z^-1) cancels the DCO's integration |
| reference buffer | σ² · 2T, σ = 0.2 ps a reference edge | L/(1+L) |

Both quantisation errors are taken as white and uniform. The reference buffer figure is a hand estimate: the kT/C noise of the 1 fF input net (about 2 mV at 105 °C) over the 30 ps input edge gives 0.1 ps, doubled for the buffer's own stages and the TDC's reference cells. The fine step and τ at the corner come from the loop bench's DCO search and the tdc bench (the README's results). A caller with its own figures at the same corner passes them as `JITTER_FINE_STEP_HZ` and `JITTER_TDC_DELAY_S`.

## Results

The runs are `tclsh benches/jitter.tcl`, one corner at a time, with SIGNOFF_HEADER written as signoff writes it for the corner (the corner's models, temperature, vdd, res_scale and cap_scale, reltol 1e-4) and SIGNOFF_NETLIST listing the leaf netlists of `make netlist`. ss and tt ran on commit 11ecc5d and ff on 8b55412, which adds the second try of a failed operating point. No operating point failed at ss or tt, so the second try does not bear on their figures. Every figure is an estimate.

| figure | ss (0.665 V, 105 °C) | tt (0.7 V, 25 °C) | ff (0.735 V, -20 °C) |
|---|---|---|---|
| ring frequency, band and fine 32 | 4.9764 GHz, band 5 | 5.0314 GHz, band 31 | 5.0163 GHz, band 74 |
| ring power from vdd_dco | 9.60 mW | 15.82 mW | 25.71 mW |
| ring_out capacitance, swing | 1.31 pF, 0.567 V | 1.85 pF, 0.606 V | 2.41 pF, 0.692 V |
| Γ rms, Γ dc | 0.993, 0.203 | 1.039, 0.193 | 0.945, 0.149 |
| doubled kicks against the fit | 4.5% of its rms | 6.0% | 6.1% |
| free ring at 1 MHz | -99.2 dBc/Hz | -101.2 dBc/Hz | -104.2 dBc/Hz |
| figure of merit at 1 MHz | 163.3 dB | 163.3 dB | 164.1 dB |
| α, bandwidth, phase margin | 0.113, 7.29 MHz, 62.6° | 0.117, 7.55 MHz, 62.8° | 0.097, 6.25 MHz, 61.6° |
| TDC quantisation (τ = 14.71, 10.31, 7.60 ps) | 1.286 ps | 0.916 ps | 0.620 ps |
| fine-step quantisation (3.316, 2.406, 1.468 MHz) | 0.731 ps | 0.532 ps | 0.321 ps |
| ring, pull-down | 0.185 ps | 0.137 ps | 0.101 ps |
| ring, pull-up | 0.170 ps | 0.123 ps | 0.092 ps |
| ring, bank and loads | 0.133 ps | 0.110 ps | 0.083 ps |
| ring, header | 0.114 ps | 0.081 ps | 0.059 ps |
| ring, all four | 0.307 ps | 0.229 ps | 0.170 ps |
| reference buffer | 0.061 ps | 0.062 ps | 0.057 ps |
| **jitter_rms_ps** | **1.512** | **1.085** | **0.721** |
| share of the variance: TDC, fine step, ring, reference | 72.4%, 23.4%, 4.2%, 0.2% | 71.2%, 24.0%, 4.5%, 0.3% | 74.0%, 19.8%, 5.6%, 0.6% |
| CPU: unkicked, kicked, 16 noise decks | 221, 279, 166 s (666 s) | 230, 235, 213 s (678 s) | 247, 335, 776 s (1,359 s) |
| wall time | 504 s | 468 s | 1,049 s |

At ff two operating points (bias points 3 and 12) failed at 1 TOhm and converged on the second try, and the failed tries took most of the 776 s of the noise decks. The first runs of the budget, with kicks at a fixed spacing (commit 76bd665), gave 1.513 ps at ss and 1.085 ps at tt from 23 small kicks at other phases.

![Phase noise at 5.0 GHz by source, ss, tt and ff](jitter_phase_noise.png)

The plot comes from `scripts/jitter_plot.py` on the spectra that the budget writes with `--spectra` (the bench writes `jitter_spectra.txt` in its folder). It needs matplotlib, which CI does not install.

ss is the worst corner, at 1.51 ps against the 5 ps limit and the 4 ps stretch. The loop removes most of the ring's noise, and the TDC's quantisation sets the in-band floor (-101.5 dBc/Hz at ss, -104.5 at tt and -107.2 at ff). The ring is far quieter than the architecture assumed (dhara-tile architecture, DCO, which sizes the ring for 3 ps at a figure of merit of 150 dB with a 5 MHz flicker corner). Its 1.3 pF nodes and 9.6 mW at ss put it near 163 dB, and the 1/f³ corner of its phase noise is near 150 kHz at ss, 250 kHz at tt and 400 kHz at ff. The devices' own flicker corners at ss lie between about 0.1 and 2 MHz over the cycle.

### With the junction areas

`signoff sim signoff/dhara.toml model --corner tt,ss,ff` at 155a6f1 ran the bench on the re-centred ring with junction areas (bands 30, 2 and 71 at fine 32, cell delays of 13.68, 19.53 and 9.98 ps). Every figure is an estimate.

| figure | ss | tt | ff |
|---|---|---|---|
| ring frequency | 5.1429 GHz | 4.9961 GHz | 5.0776 GHz |
| ring power from vdd_dco | 9.38 mW | 15.71 mW | 25.53 mW |
| free ring at 1 MHz | -99.49 dBc/Hz | -101.49 dBc/Hz | -104.03 dBc/Hz |
| α, bandwidth, phase margin of the budget's loop (reset gains) | 0.085, 5.53 MHz, 60.4° | 0.087, 5.66 MHz, 60.6° | 0.076, 4.97 MHz, 59.0° |
| TDC quantisation | 1.508 ps | 1.067 ps | 0.735 ps |
| fine-step quantisation | 0.720 ps | 0.518 ps | 0.325 ps |
| ring, pull-down | 0.203 ps | 0.153 ps | 0.122 ps |
| reference buffer | 0.054 ps | 0.054 ps | 0.051 ps |
| total, jitter_rms_ps | 1.703 ps | 1.214 ps | 0.828 ps |

The longer TDC cells raise the TDC's share, and the reset gains, derived for the earlier cell delay, give the budget's loop a lower α, so ss reads 1.70 ps against 1.51 ps before.

## Limits of the estimate

- The TDC is taken as a quantiser with white error. Its dead zone and any limit cycle of the loop around it are not modelled (pending item tdc_dead_zone), and neither is the thermal jitter of its delay cells.
- The first-order sigma-delta's error is taken as white, so its idle tones are not in the figure.
- The divider (retimed by its input clock), the dco_buffer's own stages, supply noise and the reference source are not in the budget. The reference source is taken as clean.
- The ring's noise is not aliased by the sampled loop in this model, and the white density of the bank group, which rises with frequency through the bank capacitors, is read at the ring's frequency only.
- The three ring nodes are taken as alike, although ring_out carries the buffer input and the other two a matched dummy.
- 16 bias points a cycle and a 2 ps step were chosen for CPU time. The same ss transients with 32 bias points (noise decks alone, 435 s of CPU) moved the pull-down's part from 0.1852 to 0.1847 ps and the free ring at 1 MHz by 0.01 dB, and left jitter_rms_ps at 1.5121 ps. The whole ss bench with a 1 ps maximum step (1,183 s of CPU) read the ring 240 ppm faster, Γ rms 0.990 against 0.993, the free ring at 1 MHz 0.02 dB lower and jitter_rms_ps 1.5120 ps.
- The loop runs on the reset gains derived at tt, not on the sets that the logic's start-up stores (the loop bench prints those).
- The clean-clone CI run of 28b5949, the first with stage 0's header on enable_n, gave 4.5e9 ps at ss. One of the sixteen bias points (ring_out 0.10 V, ring_1 0.56 V, ring_2 0.15 V) read 1.46 V/√Hz at the sense node against about 3e-10 at the others. A rerun of that deck with every contribution written out put all of it in the gate-drain tunnelling noise of stage 1's pull-up (`onoise_n.xdco.xstage_1.npull_igd`, 1.45 V/√Hz), which no device gives at that bias: the kit model's gate-current noise has run away at that operating point. The budget takes every point as it comes and has no check for such a point, so the row is open at ss until it has one (tt 1.085 ps and ff 0.721 ps in the same run).
- With the junction areas a `signoff sim` run of the bench at ff (band 71, the tree of 155a6f1 with the 1 GHz reading) stopped, because the fourth capacitance point (ring_out 0.03 V, ring_1 0.52 V, ring_2 0.54 V) read -0.12 pF at 1 GHz. The same decks read 2.10, 2.64, 1.76 and 1.13 pF at 5 GHz and 5.14 pF at the first point at 100 MHz, so the reading depends strongly on frequency there, and the capacitance is now read at 5 GHz, the ring's frequency. The cause of the negative reading at 1 GHz was not found. Only Γ's normalisation uses it.

## Running it

The bench runs as a signoff command bench with the DCO cells (dco_stage, dco_fine_unit, dco_coarse_cell, code_driver, dco_buffer, clk_gate). It takes about 11 minutes of CPU and 8 minutes of wall time at ss and tt, with at most two ngspice runs at once. At ff the second tries of two operating points took it to 23 minutes of CPU and 17 minutes of wall time, so `minutes = 25` suits it. It is not in the configuration yet, because model.jitter_rms_ps belongs to the model bench, which is not built. That bench can run `tclsh benches/jitter.tcl` in its own folder with its fitted fine step and cell delay in the two variables above, and print the last line as model.jitter_rms_ps. By hand:

    SIGNOFF_DIR=run SIGNOFF_CORNER=ss SIGNOFF_VDD=0.665 SIGNOFF_HEADER=header.sp \
    SIGNOFF_NETLIST=cells.sp tclsh benches/jitter.tcl

The unit tests of the budget run in `tclsh tests/run.tcl` (tests/jitter.test calls tests/jitter_budget_test.py). They check a flat and a 1/f² density against their integrals, the ring formula on a known ISF with white and flicker sources, the extraction of a known ISF and its sign from synthetic kicked and unkicked runs, a doubled kick that is not linear, the loop's 8.0 MHz and 63° at the design point, the register values of the reset gains, and missing or garbled inputs.
