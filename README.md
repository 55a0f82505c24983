# dhara-tile

dhara-tile is a per-tile clock IP for a many-core accelerator. It is an all-digital integer-N PLL on ASAP7 that multiplies a 250 MHz reference by N = 10 to 20 in steps of 2, so the tile clock hops between 2.5 and 5.0 GHz in 500 MHz steps. A three-stage inverter ring is tuned by a binary coarse bank and a segmented fine bank of identical switched-capacitor units, a 16-cell flash TDC with a 3-bit pseudo-random dither of its sample clock compares the divided clock with the reference, and a SystemVerilog loop filter with a sigma-delta on the fine code closes the loop at 250 MHz. The design is pre-layout, at 0.7 V ±5% from -20 to 105 °C on the kit's predictive FinFET models.

```
 ref_in ─► ref_buffer ─► ref_clk ─┬──────────────────────────► logic (250 MHz)
                                  ▼                               │ ▲
                           tdc (16 cells) ◄──── div ◄─┐    coarse │ │ tdc_code[15:0]
                                  │                   │  [7:0]    │ │ freq_count[9:0]
                                  └─► tdc_code ──────────────────►┘ │
                                                      │    fine   ▼ │ count_gate
 dco ring (3 stages, banks) ─► dco_buffer ─┬─► clk_gate ─► clk_out (tile root)
        ▲  coarse 8 bits binary           │      ▲ clk_enable
        │  fine 7 x 8 LSB thermometer     └─► div2_tspc ─┬─► div_counter (M = 5..10) ─► div
        │  + 4, 2, 1 LSB binary                          └─► freq_counter (gated, f/2 edges)
        └──────────── code_driver ◄──────── logic outputs
```

## Results

Figures are schematic (transistors, pre-layout, with the stated wire loads), model (the loop model fitted at the corner from the loop bench's own DCO search and TDC sample decks, with the RTL and the TDC dither), model DCO with schematic TDC (the settling run of the specification's two-run form: the model's fitted DCO and dividers with the transistor TDC and reference buffer and the RTL) or estimate. Each names the run that made it. The loop bench and its runs are described in `doc/loop.md`, the model in `doc/model.md`. The model bench prints the jitter estimate, whose method and omissions are in `doc/jitter.md`.

| figure | tt | ss | ff | run | kind |
|---|---|---|---|---|---|
| locked (settling run and transistor run both pass) | 1 | 1 | 1 | loop bench, `.ci/run` of d2259ab | model DCO with schematic TDC, and schematic |
| settling run: frequency error over the last 16 cycles | 51.80 ppm | 75.76 ppm | 50.09 ppm | same | model DCO with schematic TDC |
| settling run: lock detector asserted, after closing | 236.0 ns | 244.0 ns | 308.0 ns | same | model DCO with schematic TDC |
| settling run: first of the cycles that stay within one code of 8 | 48.0 ns | 32.0 ns | 140.0 ns | same | model DCO with schematic TDC |
| KP and KI that the logic stored for N = 20 in its start-up on the model, used by both runs | 2708, 1634 | 2868, 1730 | 3457, 2085 | same | model |
| loop response of the six stored gain sets, TDC as a linear gain: bandwidth, lowest phase margin | 7.505 to 8.492 MHz, 62.75 deg | 7.805 to 8.302 MHz, 62.90 deg | 7.673 to 9.206 MHz, 62.84 deg | same | model |
| transistor run: TDC codes after closing | 12 12 12 11 11 11 11 10 10 9 | 11 11 11 10 10 10 10 9 9 9 | 14 14 13 12 12 11 10 9 9 9 | same | schematic |
| transistor run: first correction | 4, fine 33 to 35 | 3, fine 17 to 19 | 6, fine 25 to 30 | same | schematic |
| transistor run: div-to-reference error, first and mean of the last three magnitudes | 39.87 and 7.21 ps | 39.64 and 8.34 ps | 39.85 and 1.60 ps | same | schematic |
| transistor run: last change of that error, and the model's from the same start | -1.57 ps, model -3.49 ps | -2.29 ps, model -2.14 ps | -1.65 ps, model -1.61 ps | same | schematic and model |
| transistor run in bypass: frequency over each of the last two div periods before the pause | 119.7 123.9 ppm | 137.5 137.5 ppm | -107.2 -113.5 ppm | same | schematic |
| phase step at closing, model against the transistor run (normalised RMS of the div edge errors) | 3.9% | 7.4% | 4.7% | same | model and schematic |
| supply power, transistor run in lock | 15.769 mW | 9.508 mW | 25.596 mW | same | schematic |
| spur at 250 MHz offset, transistor run in lock | -56.22 dBc | -54.59 dBc | -56.27 dBc | same | schematic |
| TDC cell delay (rising) and div lead at which the code steps from 8 to 9 | 10.17 ps, 2.71 ps | 14.62 ps, 6.73 ps | 7.57 ps, 1.13 ps | same, TDC sample decks | schematic |
| preset band and fine code for 5.0 GHz, fine step in that band | 32, 33, 2.4895 MHz | 6, 17, 3.3848 MHz | 75, 25, 1.5112 MHz | same, DCO search | schematic |
| frequency one reference cycle after a thermometer element switches off, against a held run | 3.2% of a fine step | 2.3% of a fine step | -0.5% of a fine step | same, DCO search | schematic |
| DCO f_low (band 255, fine 63) at -20 / 105 C | 1.0981 / 0.9632 GHz | 0.6775 / 0.5990 GHz | 1.8000 / 1.5682 GHz | dco bench, same `.ci/run` | schematic |
| DCO f_high (band 0, fine 0) at -20 / 105 C | 9.6190 / 8.3825 GHz | 6.4933 / 5.7090 GHz | 13.9275 / 12.0335 GHz | same | schematic |
| DCO at the range rows' margin codes: band 0, fine 8 at 105 C and band 255, fine 55 at -20 C | 8.3453, 1.0990 GHz | 5.6793, 0.6780 GHz | 11.9873, 1.8013 GHz | same | schematic |
| smallest band overlap at -20 / 105 C | 47.85 / 48.49% | 47.02 / 48.03% | 48.38 / 48.81% | same | schematic |
| largest and smallest fine step at -20 C | 2.6430, 0.5982 MHz | 3.8314, 0.9146 MHz | 1.5489, 0.3567 MHz | same | schematic |
| largest and smallest fine step at 105 C | 2.8505, 0.6602 MHz | 3.6752, 1.0444 MHz | 1.8406, 0.4160 MHz | same | schematic |
| DCO step case at -20 / 105 C: thermometer element off, one reference cycle later against a held deck, in % of a fine step | 0.63 / -0.12% | -0.08 / -0.09% | -0.71 / 0.10% | same | schematic |
| DCO step case at -20 / 105 C: carry to a faster band, the same | 104.54 / 144.65% | 164.76 / 83.66% | 90.75 / 125.05% | same | schematic |
| coarse plate time constant, fitted after the carry, at -20 / 105 C | 2.912 / 2.750 ns | 3.571 / 3.830 ns | 2.029 / 2.113 ns | same | schematic |
| smallest fine step over 16 mismatch seeds | 2.3733 MHz |  |  | dco_mismatch bench, same `.ci/run` | schematic |
| merged fine elements against unit by unit, largest frequency difference | 0.19 ppm | 0.01 ppm | 0.49 ppm | dco_merge bench, same `.ci/run` | schematic |
| random jitter, 10 kHz to 100 MHz at 5.0 GHz (TDC and fine-step quantisation, ring ISF and .noise, reference buffer, through the loop on the reset gains) | 1.1061 ps | 1.5106 ps | 0.7237 ps | model bench, same `.ci/run` | estimate |
| logic bench failures, outputs unknown after reset | 0, 0 |  |  | logic bench, same `.ci/run` (around a SystemVerilog stand-in plant) | RTL |
| divider: wrong periods over M = 5 to 10, a change of M and three restarts at M = 5 and 10, wrong counts | 0, 0 | 0, 0 | 0, 0 | divider bench, same `.ci/run` | schematic |
| divider: first div edge after the reference edge that ends div_restart, M = 10 / M = 5 | 4.356 / 4.663 ns | 4.396 / 4.704 ns | 4.331 / 4.637 ns | same | schematic |
| TDC dither: worst of the eight gaps between dither thresholds against an eighth of the rising cell delay, and the in-lock gain's worst deviation from one at half to twice the random time error | 1.07% of a cell, 5.30% | 1.23% of a cell, 5.29% | 1.28% of a cell, 4.01% | `signoff sim signoff/dhara.toml tdc` at each corner on 4256772 | schematic, and model for the gain |
| spur for 1 mV of 250 MHz ripple on the tile node | -31.43 dBc (0.979 mV at vdd_dco) | | | `make spur-sensitivity` on ef817d8 | schematic |
| TDC cell delay, code at zero error | 13.68 ps, 8 | 19.53 ps, 8 | 9.98 ps, 8 | `signoff sim signoff/dhara.toml tdc` at each corner on 4256772, with the junction areas of 1e314e7 | schematic |
| wall time and summed CPU of `.ci/run` on 8 cores | 56.3 minutes, 352 minutes of CPU | | | `.ci/run` of d2259ab in a clean clone; CPU from the shell's times of every ngspice and the transistor runs' own (dco 67, dco_mismatch 24, divider 59, loop 103 plus 71 in the transistor runs, model 14, tdc 11 minutes). Over the 45 minutes and about 300 CPU minutes of the CI budget (pending `ci_time`): the divider bench, which starts once the loop runs free their tokens, ends the run with its ff count deck at 13.89 GHz | |

The transistor run takes a 2 ps maximum step at every corner. At 2.5 ps the ss run stopped with a time step too small 3.2 ns after its pause in every clean-clone run, and its rerun was CI's longest path (Closed loop, Time step and tolerance). The power and spur come from the transistor run, after closing, and are printed only because that run passed its checks. The spur is read at the dco_buffer output, since clk_out stays gated until the lock detector asserts. Power excludes the logic, whose power comes from the flow (`doc/logic.md`, OpenROAD flow). The CPU time of each deck is in `doc/loop.md`.

Rows not met, and parts not built yet, are on `signoff/pending`.

## Commands

The closed loop at the typical corner, which prints its figures and leaves a table of them in the sign-off folder (about 50 minutes on a loaded machine):

    make loop

The DCO sweep at one corner (band ends of bands FIRST to LAST and all 64 fine codes in FINE_BANDS, about a minute of CPU a band and 30 to 45 minutes a fine band, resumable):

    make dco-sweep CORNER=tt FIRST=0 LAST=255 FINE_BANDS="30 93"

The settling run at its 5 ps forced step and at 2.5 ps side by side at the typical corner, with the settling figures of each:

    make settling-step

The logic bench on the RTL before the logic repairs of the corner review, for the record in `doc/logic.md` (needs the git history):

    make logic-before

The logic through the kit's stock OpenROAD flow, which prints route violations, setup and hold slack at the kit's slow and fast Liberty corners, cells, area and power (about 37 minutes of CPU on two cores; CI runs it as the `flow` bench; `doc/logic.md`, OpenROAD flow):

    make flow

The lock transient plot from a loop bench folder (the settling run, and the phase step against the transistor run):

    python3 scripts/plot_lock.py build/signoff/dhara/spec/loop/tt doc/lock_transient.png --title "(tt)"

The tests (the project's own unit tests, then the sign-off run):

    make test

`make test` ends with `signoff run signoff/dhara.toml`. The project needs the `signoff` command, which holds every figure to the specification's limits at the corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/cells` | leaf schematics, one block a file, with the reason for each size beside the device |
| `model` | Verilog-A DCO and TDC of the loop model (`doc/model.md`), and the logic's demonstration deck |
| `spice` | hand-written parents (`dco`, `tdc`, `divider`, `pll_top`) and the logic's co-simulation wrapper |
| `rtl` | the loop logic in SystemVerilog |
| `flow` | the logic's settings and constraints for the stock OpenROAD flow |
| `benches` | sign-off benches (ngspice decks and Tcl scripts) |
| `scripts` | netlisting of kit cells, and the measurements the benches use |
| `tests` | unit tests of the measurements and logic benches, with their inputs in `tests/cases` |
| `doc` | design notes, the review table and notes on each failure met |
| `signoff` | the locked limits, the configuration and the pending list |

## Tools

ngspice 45 with the kit's BSIM-CMG models through OSDI, OpenVAF for the loop model's Verilog-A, xschem for netlisting, Icarus Verilog for the logic (run inside ngspice through XSPICE d_cosim), Yosys with read_slang and OpenROAD-flow-scripts (in $FLOW_HOME) for the flow bench and `make flow`, Tcl 8.6, GNU make and `signoff`. `.ci/run` installs the Debian packages (tcl, make, patch, python3, python3-numpy) where they are missing and checks that the others, openvaf, yosys, openroad and the flow scripts among them, are there.
