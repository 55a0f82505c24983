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

RESULTS_TABLE

Rows not met, and parts not built yet, are on `signoff/pending`.

## Commands

The closed loop at the typical corner, with its results table:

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
