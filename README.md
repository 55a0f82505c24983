# dhara-tile

dhara-tile is a per-tile clock IP for a many-core accelerator. It is an all-digital integer-N PLL on ASAP7 that multiplies a 250 MHz reference by N = 10 to 20 in steps of 2, so the tile clock hops between 2.5 and 5.0 GHz in 500 MHz steps. A three-stage inverter ring is tuned by a binary coarse bank and a segmented fine bank of identical switched-capacitor units, a 16-cell flash TDC compares the divided clock with the reference, and a SystemVerilog loop filter with a sigma-delta on the fine code closes the loop at 250 MHz. The design is pre-layout, at 0.7 V ±5% from -20 to 105 °C on the kit's predictive FinFET models.

```
 ref_in ─► ref_buffer ─► ref_clk ─┬──────────────────────────► logic (250 MHz)
                                  ▼                               │ ▲
                           tdc (16 cells) ◄──── div ◄─┐    coarse │ │ tdc_code[15:0]
                                  │                   │  [8:0]    │ │ freq_count[9:0]
                                  └─► tdc_code ──────────────────►┘ │
                                                      │    fine   ▼ │ count_gate
 dco ring (3 stages, banks) ─► dco_buffer ─┬─► clk_out (tile root)   │
        ▲  coarse 9 bits binary           └─► div2_tspc ─┬─► div_counter (M = 5..10) ─► div
        │  fine 7 x 8 LSB thermometer + 4, 2, 1 LSB binary └─► freq_counter (gated, f/2 edges)
        └──────────── code_driver ◄──────── logic outputs
```

## Results

Figures are schematic (transistors, pre-layout, with the stated wire loads), fitted model (behavioural DCO and dividers fitted at the corner, with the transistor TDC and reference buffer and the RTL) or estimate. Each names the run that made it. The loop figures come from the loop bench, whose runs are described in `doc/loop.md`.

| figure | value | run | kind |
|---|---|---|---|
| lock from 60 ps at tt, settling run | locked at 249 ns (62 reference cycles), final code 8 | loop bench, tt, `.ci/run` of 9f5a67a | fitted model (transistor TDC, reference buffer and RTL) |
| frequency error at tt, last 16 cycles | -23 ppm | same | fitted model |
| settling to within one TDC code at tt | 124 ns (30 cycles) | same | fitted model |
| DCO preset for 5.0 GHz at tt | band 30, fine 26, fine step 2.33 MHz | DCO search of the loop bench, tt, 9f5a67a | schematic |
| DCO edges in each div period, transistor run | 20 in all 8 whole periods at tt and at ss | loop bench, tt and ss, 9f5a67a | schematic |
| first correction, transistor run at tt | e = +2, fine code 26 to 27 (right sign) | loop bench, tt, 9f5a67a, read again after the run | schematic |
| supply power near 5.0 GHz, transistor run | 15.8 mW at tt, 9.3 mW at ss (loop not in lock, DCO 2% slow) | same | schematic |
| spur at 250 MHz offset, transistor run | -59.5 dBc at tt, -56.6 dBc at ss (loop not in lock) | same | schematic |
| ring frequency at all codes 0 | 5.3616 GHz at ss, 13.148 GHz at ff (ratio 2.45, so 9 coarse bits) | `signoff sim ... dco_spread` at ss and ff | schematic |
| ring power at all codes 0 | 9.25 mW at ss, 25.49 mW at ff | same | schematic |
| TDC cell delay | 9.43 ps at tt, 13.4 ps at ss, 6.9 ps at ff | TDC phase sweep (`doc/tdc.md`) | schematic |
| div_counter moduli 5 to 10 | every period exact, modulus_errors = 0 at tt | `benches/divider.tcl` modulus deck | schematic |
| logic outputs unknown after reset | 0 | logic bench, 9f5a67a | RTL in Icarus |
| CPU time, transistor run | 49 to 60 s of CPU a simulated ns at tt, about 31 s at ss | loop bench, 9f5a67a | |
| CPU time, whole loop bench at tt | 71 minutes of wall time (search 5, phase run 24, transistor run 42, settling run of 58 minutes in parallel) | same | |

In the run of 9f5a67a the bench stopped at a Tcl error in its sign check after both loop runs had finished, so it printed no lock figure and the rows lock_typical and lock_typical_frequency were not met. The figures above were read from that run's waveforms afterwards, with the mended code. The bench has changed since: the DCO search sees the same supply grid as the loop, the transistor run closes with div 40 ps early, and the count takes eight whole div periods at least. The bench as it now stands has not yet run to its figures in `.ci/run`. `doc/loop.md` has the details, ss and ff included.

Rows not met, and parts not built yet, are on `signoff/pending`.

## Commands

The closed loop at the typical corner, which prints its figures and leaves a table of them in the sign-off folder (about 75 minutes):

    make loop

The tests (the project's own unit tests, then the sign-off run):

    make test

`make test` ends with `signoff run signoff/dhara.toml`. The project needs the `signoff` command, which holds every figure to the specification's limits at the corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/cells` | leaf schematics, one block a file, with the reason for each size beside the device |
| `spice` | hand-written parents (`dco`, `tdc`, `divider`, `pll_top`) and the logic's co-simulation wrapper |
| `rtl` | the loop logic in SystemVerilog |
| `benches` | sign-off benches (ngspice decks and Tcl scripts) |
| `scripts` | netlisting of kit cells, and the measurements the benches use |
| `tests` | unit tests of the measurements and logic benches, with their inputs in `tests/cases` |
| `doc` | design notes, the review table and notes on each failure met |
| `signoff` | the locked limits, the configuration and the pending list |

## Tools

ngspice 45 with the kit's BSIM-CMG models through OSDI, xschem for netlisting, Icarus Verilog for the logic (run inside ngspice through XSPICE d_cosim), Tcl 8.6, GNU make and `signoff`. `.ci/run` installs the Debian packages (tcl, make) where they are missing and checks that the others are on the path.
