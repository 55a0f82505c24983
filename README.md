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

Figures are schematic (transistors, pre-layout, with the stated wire loads), model (the loop model fitted at the corner from the loop bench's own DCO search and TDC sample decks, with the RTL and the TDC dither), model DCO with schematic TDC (the settling run of the specification's two-run form: the model's fitted DCO and dividers with the transistor TDC and reference buffer and the RTL) or estimate. Each names the run that made it. The loop bench and its runs are described in `doc/loop.md`, the model in `doc/model.md`. The model bench prints the bandwidth and margin rows from the model fitted at the codes of every ratio, the same figures across the temperature range, and the jitter estimate, whose method and omissions are in `doc/jitter.md`.

| figure | tt | ss | ff | run | kind |
|---|---|---|---|---|---|
| locked (settling run and transistor run both pass) | 1 | 1 | 1 | loop bench, clean-clone `.ci/run` of 9d53446 | model DCO with schematic TDC, and schematic |
| settling run: frequency error over the last 16 cycles | 42.31 ppm | 20.06 ppm | 29.96 ppm | same `.ci/run` | model DCO with schematic TDC |
| settling run: lock detector asserted, after closing | 320.0 ns | 320.0 ns | 172.0 ns | same | model DCO with schematic TDC |
| settling run: first of the cycles that stay within one code of 8 | 180.0 ns | 180.0 ns | 48.0 ns | same | model DCO with schematic TDC |
| KP and KI that the logic stored for N = 20 in its start-up on the model, used by both runs | 3778, 2279 | 3747, 2261 | 4414, 2663 | same | model |
| loop bench: loop response of the six stored gain sets, TDC at its in-lock gain: bandwidth, lowest phase margin | 7.006 to 7.699 MHz, 62.38 deg | 7.265 to 7.598 MHz, 62.58 deg | 7.303 to 7.735 MHz, 62.62 deg | same | model |
| transistor run: TDC codes after closing | 11 11 11 11 11 10 10 9 9 9 | 10 10 10 10 10 10 10 9 9 9 | 13 13 12 12 12 11 11 10 10 10 | same | schematic |
| transistor run: first correction | 3, fine 30 to 32 | 2, fine 45 to 46 | 5, fine 18 to 23 | same | schematic |
| transistor run: div-to-reference error, first and mean of the last three magnitudes | 40.28 and 3.94 ps | 39.86 and 3.72 ps | 39.81 and 10.62 ps | same | schematic |
| transistor run: trend of that error over the last five edges, and the model's from the same start | -4.26, model -4.12 ps a cycle | -4.92, model -4.10 ps a cycle | -2.97, model -3.06 ps a cycle | same | schematic and model |
| transistor run in bypass, judged three plate time constants after the off plates' preset is released, with the logic's pulse load running: frequency over each of the last two div periods before the pause | -128.7 -142.1 ppm | -72.1 -76.0 ppm | 384.0 392.3 ppm | same | schematic |
| phase step at closing, model against the transistor run (normalised RMS of the div edge errors after the two matched edges; over every edge in brackets) | 5.0% (3.5%) | 7.4% (5.4%) | 4.7% (3.6%) | same | model and schematic |
| frequency step, model against the second transistor run (FINE 7, 7 and 8 LSB above the preset, 20 cycles; the same measure), and the model's peak error | 6.4% (6.4%), 6.65 cells | 7.5% (7.5%), 6.55 cells | 8.6% (8.6%), 5.53 cells | same | model and schematic |
| supply power, transistor run in lock, the logic's load (1.09, 0.94 and 1.20 mW from the flow) left out | 15.677 mW | 9.380 mW | 25.516 mW | same | schematic |
| spur at 250 MHz offset, transistor run in lock, and the largest at 250 MHz to 2.5 GHz | -40.38, -32.20 dBc | -43.00, -38.24 dBc | -35.97, -35.84 dBc | same | schematic |
| TDC cell delay (rising) and div lead at which the code steps from 8 to 9 | 13.41 ps, 3.75 ps | 19.39 ps, 6.74 ps | 9.78 ps, 2.13 ps | same, TDC sample decks | schematic |
| preset band and fine code for 5.0 GHz, fine step in that band | 30, 30, 2.3498 MHz | 3, 45, 3.2171 MHz | 73, 18, 1.3956 MHz | same, DCO search | schematic |
| frequency one reference cycle after a thermometer element switches off, against a held run | 0.1% of a fine step | 0.4% of a fine step | 1.6% of a fine step | same, DCO search | schematic |
| DCO f_low (band 255, fine 63) at -20 / 105 C | 1.1049 / 0.9691 GHz | 0.6824 / 0.6033 GHz | 1.8084 / 1.5758 GHz | dco bench, clean-clone `.ci/run` of a34f2e8, before vdd_dco took its own bump (in that of 9d53446 the two tt runs timed out, and the dco rows were not judged) | schematic |
| DCO f_high (band 0, fine 0) at -20 / 105 C | 9.0178 / 7.8640 GHz | 6.1939 / 5.4473 GHz | 12.8226 / 11.1045 GHz | same | schematic |
| DCO at the range rows' margin codes: band 0, fine 8 at 105 C and band 255, fine 55 at -20 C | 7.8313, 1.1058 GHz | 5.4203, 0.6829 GHz | 11.0668, 1.8098 GHz | same | schematic |
| band 0, fine 8 at ss, 105 C with every wire load doubled | | 5.3292 GHz | | `make dco-ends CORNER=ss WIRE_SCALE=2` on 651ca00 | schematic |
| smallest band overlap at -20 / 105 C | 46.66 / 47.23% | 46.38 / 47.07% | 46.27 / 46.74% | same | schematic |
| largest and smallest fine step at -20 C | 2.4703, 0.5686 MHz | 3.5296, 0.9062 MHz | 1.5031, 0.3469 MHz | same | schematic |
| largest and smallest fine step at 105 C | 2.6870, 0.6639 MHz | 3.3111, 1.0084 MHz | 1.7279, 0.3778 MHz | same | schematic |
| DCO step case at -20 / 105 C: thermometer element off, one reference cycle later against a held deck, in % of a fine step | -0.05 / -0.07% | 0.02 / 0.00% | 0.21 / 0.04% | same | schematic |
| DCO step case at -20 / 105 C: carry to a faster band, the same | 71.78 / 103.81% | 44.08 / 68.34% | 67.93 / 96.08% | same | schematic |
| coarse plate time constant, fitted after the carry, at -20 / 105 C | 2.978 / 3.196 ns | 4.018 / 4.396 ns | 1.958 / 2.054 ns | same | schematic |
| smallest fine step over 16 mismatch seeds | 2.2536 MHz |  |  | dco_mismatch bench, clean-clone `.ci/run` of 9d53446 | schematic |
| merged fine elements against unit by unit, largest frequency difference | 0.01 ppm | 0.01 ppm | 0.01 ppm | dco_merge bench, clean-clone `.ci/run` of 9d53446 | schematic |
| ring power from vdd_dco at 5.0 GHz, free ring at 1 MHz | 15.71 mW, -101.16 dBc/Hz | 9.39 mW, -99.46 dBc/Hz | 25.54 mW, -103.61 dBc/Hz | model bench, same `.ci/run` | estimate for the noise |
| random jitter, 10 kHz to 100 MHz at 5.0 GHz (TDC and fine-step quantisation, ring ISF and .noise, reference buffer, through the loop on the reset gains) | 1.2166 ps | 1.7032 ps | 0.8309 ps | same | estimate |
| model bench: loop bandwidth over N = 10 to 20 from the gains the logic stored, G of the blocks and the TDC's in-lock gain, lowest phase margin (linear in brackets) | 6.794 to 7.491 MHz, 62.20 deg (7.361 to 8.116, 62.66) | 7.062 to 7.670 MHz, 62.43 deg (7.530 to 8.259, 62.76) | 7.368 to 8.310 MHz, 62.66 deg (7.819 to 8.919, 62.91) | model bench, same `.ci/run` | model |
| model bench: the same with the gains stored at one temperature end and G at the other, worst of both ways | 7.035 to 8.109 MHz, 62.41 deg | 6.617 to 8.444 MHz, 62.01 deg | 6.930 to 9.337 MHz, 62.32 deg | same | model |
| model bench: hop 2.5 to 5.0 GHz and back at four restart phases, slowest to within ±500 ppm, and the divider's fixed restart delay from its deck | 0.384 us, 70.6 ps | 0.320 us, 93.7 ps | 0.352 us, 56.4 ps | same | model, and schematic for the delay |
| model bench: coarse plates' lag, amplitude and time constant | 0.0053, 2.973 ns | 0.0058, 4.078 ns | 0.0064, 1.970 ns | same | schematic |
| logic bench failures, outputs unknown after reset | 0, 0 |  |  | logic bench, same `.ci/run` (around a SystemVerilog stand-in plant) | RTL |
| divider: wrong periods over M = 5 to 10, a change of M and three restarts at M = 5 and 10, wrong counts | 0, 0 | 0, 0 | 0, 0 | divider bench, same `.ci/run` | schematic |
| divider: first div edge after the reference edge that ends div_restart, M = 10 / M = 5 | 4.375 / 4.682 ns | 4.422 / 4.731 ns | 4.345 / 4.651 ns | same | schematic |
| TDC dither: worst of the eight gaps between dither thresholds against an eighth of the rising cell delay, and the in-lock gain's worst deviation from one at half to twice the random time error | 1.05% of a cell, 5.39% | 1.25% of a cell, 5.09% | 1.29% of a cell, 3.57% | tdc bench, same `.ci/run` | schematic, and model for the gain |
| TDC code retime: delay of the code clock after the sample clock, and the code's setup to it | 189.1, 148.6 ps | 301.5, 245.4 ps | 119.6, 95.3 ps | tdc bench, same `.ci/run` | schematic |
| TDC cell delay, code at zero error | 13.68 ps, 8 | 19.53 ps, 8 | 9.98 ps, 8 | tdc bench, same `.ci/run` | schematic |
| OpenROAD flow: route violations, worst setup and hold slack at the kit's slow and fast corners with a 5% derate, cells, power at the slow and fast corners with the tool's default activity, and in lock from a gate-level run of the routed netlist | 0, +0.0527 ns, +0.0187 ns, 14,490 cells, 2.03 and 3.25 mW, in lock 0.845 and 1.320 mW | | | flow bench, same `.ci/run` | logic, routed |
| spur for 1 mV of 250 MHz ripple on the tile node | -31.43 dBc (0.979 mV at vdd_dco) | | | `make spur-sensitivity` on ef817d8 | schematic |
| wall time and summed CPU of `.ci/run` on 8 cores | 89.0 minutes, about 546 minutes of CPU; failed | | | `.ci/run` of 9d53446 in a clean clone, SIGNOFF FAIL: the dco bench's two tt runs had not finished after its 20-minute time-out, beside the loop and model benches at a load of about 30, so the six dco rows had no value at tt. CPU from the run folders' records: loop 89.3, 90.4 and 78.8 minutes at tt, ss and ff with the two transistor runs, model 52.2, 40.5 and 38.2, flow 56.5, divider 37.1, dco_mismatch 21.1, tdc 21.8, dco 18.2 (tt cut short), dco_merge 1.6; the logic bench's Icarus runs are not counted. Pending `ci_time` | |

The transistor run takes a 2 ps maximum step at every corner. At 2.5 ps the ss run stopped with a time step too small 3.2 ns after its pause in every clean-clone run, and its rerun was CI's longest path (Closed loop, Time step and tolerance). The power and spur come from the transistor run, after closing, and are printed only because that run passed its checks. The spur is read at the dco_buffer output, since clk_out stays gated until the lock detector asserts. Power excludes the logic, whose load the decks draw from the flow bench's figure in lock as its switched capacitance at the deck's supply, from the logic's clock pin over its tree's latency and through the bypass as well. vdd_dco has a bump and package path of its own beside the shared return, and the integration must keep it apart to the regulator (`doc/loop.md`, Supply and return; pending `dco_supply_bump`). The CPU time of each deck is in `doc/loop.md`.

Rows not met, and parts not built yet, are on `signoff/pending`.

## Commands

The closed loop at the typical corner, which prints its figures and leaves a table of them in the sign-off folder (about 50 minutes on a loaded machine):

    make loop

The DCO sweep at one corner (band ends of bands FIRST to LAST and all 64 fine codes in FINE_BANDS, about a minute of CPU a band and 30 to 45 minutes a fine band, resumable):

    make dco-sweep CORNER=tt FIRST=0 LAST=255 FINE_BANDS="30 93"

The DCO's range ends alone at one corner and temperature, with every wire load scaled (the top-end check of the DCO notes, Junction areas, is `CORNER=ss WIRE_SCALE=2`; about a minute of CPU):

    make dco-ends CORNER=ss WIRE_SCALE=2

The settling run at its 5 ps forced step and at 2.5 ps side by side at the typical corner, with the settling figures of each:

    make settling-step

The logic bench on the RTL before the logic repairs of the corner review, for the record in `doc/logic.md` (needs the git history):

    make logic-before

The logic through the kit's stock OpenROAD flow, which prints route violations, setup and hold slack at the kit's slow and fast Liberty corners, cells, area and power (about 58 minutes of CPU on two cores; CI runs it as the `flow` bench; `doc/logic.md`, OpenROAD flow):

    make flow

The logic's power in lock on a finished flow run (the gate-level run against the RTL and the power with its activity, a few minutes of CPU; the flow bench runs it after the flow):

    make flow-lock

The model's phase step against the transistor runs of a sign-off run's loop folders, as fitted and with each deliberate model bug of `tests/model/bugs` (the sensitivity table of `doc/model.md`; seconds of CPU):

    make model-sensitivity LOOP_RUNS=build/signoff/dhara/spec/loop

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
