.subckt tdc div ref_clk tdc_dither_0 tdc_dither_1 tdc_dither_2 tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5 tdc_code_6 tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13 tdc_code_14 tdc_code_15 vdd vss

* DELAY LINE
Cdiv div vss {1f*cap_scale*wire_scale}
Xline0 div tap_0 vdd vss tdc_cell
Xline1 tap_0 tap_1 vdd vss tdc_cell
Xline2 tap_1 tap_2 vdd vss tdc_cell
Xline3 tap_2 tap_3 vdd vss tdc_cell
Xline4 tap_3 tap_4 vdd vss tdc_cell
Xline5 tap_4 tap_5 vdd vss tdc_cell
Xline6 tap_5 tap_6 vdd vss tdc_cell
Xline7 tap_6 tap_7 vdd vss tdc_cell
Xline8 tap_7 tap_8 vdd vss tdc_cell
Xline9 tap_8 tap_9 vdd vss tdc_cell
Xline10 tap_9 tap_10 vdd vss tdc_cell
Xline11 tap_10 tap_11 vdd vss tdc_cell
Xline12 tap_11 tap_12 vdd vss tdc_cell
Xline13 tap_12 tap_13 vdd vss tdc_cell
Xline14 tap_13 tap_14 vdd vss tdc_cell
Xline15 tap_14 tap_15 vdd vss tdc_cell
Xline_dummy tap_15 tail vdd vss tdc_cell
Ctail tail vss {0.15f*cap_scale*wire_scale}
Ctap0 tap_0 vss {0.45f*cap_scale*wire_scale}
Ctap1 tap_1 vss {0.45f*cap_scale*wire_scale}
Ctap2 tap_2 vss {0.45f*cap_scale*wire_scale}
Ctap3 tap_3 vss {0.45f*cap_scale*wire_scale}
Ctap4 tap_4 vss {0.45f*cap_scale*wire_scale}
Ctap5 tap_5 vss {0.45f*cap_scale*wire_scale}
Ctap6 tap_6 vss {0.45f*cap_scale*wire_scale}
Ctap7 tap_7 vss {0.45f*cap_scale*wire_scale}
Ctap8 tap_8 vss {0.45f*cap_scale*wire_scale}
Ctap9 tap_9 vss {0.45f*cap_scale*wire_scale}
Ctap10 tap_10 vss {0.45f*cap_scale*wire_scale}
Ctap11 tap_11 vss {0.45f*cap_scale*wire_scale}
Ctap12 tap_12 vss {0.45f*cap_scale*wire_scale}
Ctap13 tap_13 vss {0.45f*cap_scale*wire_scale}
Ctap14 tap_14 vss {0.45f*cap_scale*wire_scale}
Ctap15 tap_15 vss {0.45f*cap_scale*wire_scale}

* REFERENCE PATH
Cref ref_clk vss {1f*cap_scale*wire_scale}
Xref0 ref_clk ref_0 vdd vss tdc_cell
Xref1 ref_0 ref_1 vdd vss tdc_cell
Xref2 ref_1 ref_2 vdd vss tdc_cell
Xref3 ref_2 ref_3 vdd vss tdc_cell
Xref4 ref_3 ref_4 vdd vss tdc_cell
Xref5 ref_4 ref_5 vdd vss tdc_cell
Xref6 ref_5 ref_6 vdd vss tdc_cell
Xref7 ref_6 ref_7 vdd vss tdc_cell
* The first tap carries the seven dither units beside its three cells.
Cref0 ref_0 vss {1.5f*cap_scale*wire_scale}
Cref1 ref_1 vss {0.45f*cap_scale*wire_scale}
Cref2 ref_2 vss {0.45f*cap_scale*wire_scale}
Cref3 ref_3 vss {0.45f*cap_scale*wire_scale}
Cref4 ref_4 vss {0.45f*cap_scale*wire_scale}
Cref5 ref_5 vss {0.45f*cap_scale*wire_scale}
Cref6 ref_6 vss {0.45f*cap_scale*wire_scale}
Cref7 ref_7 vss {0.45f*cap_scale*wire_scale}
* Each dummy copies a line cell, so its output carries the load of a tap.
* With the 0.15 fF of a bare local net the dummy output was the lightest
* switching net of the TDC, and at ff a Newton iterate there ran away (the
* kit's models do no voltage limiting).
Xref_dummy0 ref_0 ref_dummy_0 vdd vss tdc_cell
Cref_dummy0 ref_dummy_0 vss {0.45f*cap_scale*wire_scale}
Xref_dummy1 ref_1 ref_dummy_1 vdd vss tdc_cell
Cref_dummy1 ref_dummy_1 vss {0.45f*cap_scale*wire_scale}
Xref_dummy2 ref_2 ref_dummy_2 vdd vss tdc_cell
Cref_dummy2 ref_dummy_2 vss {0.45f*cap_scale*wire_scale}
Xref_dummy3 ref_3 ref_dummy_3 vdd vss tdc_cell
Cref_dummy3 ref_dummy_3 vss {0.45f*cap_scale*wire_scale}
Xref_dummy4 ref_4 ref_dummy_4 vdd vss tdc_cell
Cref_dummy4 ref_dummy_4 vss {0.45f*cap_scale*wire_scale}
Xref_dummy5 ref_5 ref_dummy_5 vdd vss tdc_cell
Cref_dummy5 ref_dummy_5 vss {0.45f*cap_scale*wire_scale}
Xref_dummy6 ref_6 ref_dummy_6 vdd vss tdc_cell
* The last dummy also clocks the three dither retime flops.
Cref_dummy6 ref_dummy_6 vss {0.60f*cap_scale*wire_scale}
Xclock_driver ref_7 sample_clk vdd vss ref_buffer
Csample_clk sample_clk vss {2.55f*cap_scale*wire_scale}

* DITHER
* tdc_dither delays the sample clock by its code in eighths of a cell:
* seven identical units on the first reference tap, four switched by bit 2,
* two by bit 1 and one by bit 0. The logic moves tdc_dither some 13 ps after
* the rising ref_clk crossing, while ref_0 is still rising, and a unit must
* hold until 36 ps after it, so each bit is retimed on the falling edge.
* Every sample is then taken with the code set at the edge before it, and
* the units have about 1.9 ns to settle. The retime flops take their clock
* from the last reference dummy, so the code retime clock carries no
* dither load.
Cdither0 tdc_dither_0 vss {1f*cap_scale*wire_scale}
Cdither1 tdc_dither_1 vss {1f*cap_scale*wire_scale}
Cdither2 tdc_dither_2 vss {1f*cap_scale*wire_scale}
Xretime_dither0 tdc_dither_0 ref_dummy_6 dither_held_0 vdd vss tdc_retime
Xretime_dither1 tdc_dither_1 ref_dummy_6 dither_held_1 vdd vss tdc_retime
Xretime_dither2 tdc_dither_2 ref_dummy_6 dither_held_2 vdd vss tdc_retime
Cdither_held0 dither_held_0 vss {0.30f*cap_scale*wire_scale}
Cdither_held1 dither_held_1 vss {0.45f*cap_scale*wire_scale}
Cdither_held2 dither_held_2 vss {0.75f*cap_scale*wire_scale}
Xdither0 ref_0 dither_held_0 vdd vss tdc_dither_load
Xdither1a ref_0 dither_held_1 vdd vss tdc_dither_load
Xdither1b ref_0 dither_held_1 vdd vss tdc_dither_load
Xdither2a ref_0 dither_held_2 vdd vss tdc_dither_load
Xdither2b ref_0 dither_held_2 vdd vss tdc_dither_load
Xdither2c ref_0 dither_held_2 vdd vss tdc_dither_load
Xdither2d ref_0 dither_held_2 vdd vss tdc_dither_load

* SAMPLE AND RETIME
Xsample0 tap_0 sample_clk sampled_0 vdd vss tdc_sampler
Xsample1 tap_1 sample_clk sampled_1 vdd vss tdc_sampler
Xsample2 tap_2 sample_clk sampled_2 vdd vss tdc_sampler
Xsample3 tap_3 sample_clk sampled_3 vdd vss tdc_sampler
Xsample4 tap_4 sample_clk sampled_4 vdd vss tdc_sampler
Xsample5 tap_5 sample_clk sampled_5 vdd vss tdc_sampler
Xsample6 tap_6 sample_clk sampled_6 vdd vss tdc_sampler
Xsample7 tap_7 sample_clk sampled_7 vdd vss tdc_sampler
Xsample8 tap_8 sample_clk sampled_8 vdd vss tdc_sampler
Xsample9 tap_9 sample_clk sampled_9 vdd vss tdc_sampler
Xsample10 tap_10 sample_clk sampled_10 vdd vss tdc_sampler
Xsample11 tap_11 sample_clk sampled_11 vdd vss tdc_sampler
Xsample12 tap_12 sample_clk sampled_12 vdd vss tdc_sampler
Xsample13 tap_13 sample_clk sampled_13 vdd vss tdc_sampler
Xsample14 tap_14 sample_clk sampled_14 vdd vss tdc_sampler
Xsample15 tap_15 sample_clk sampled_15 vdd vss tdc_sampler
Csampled0 sampled_0 vss {0.30f*cap_scale*wire_scale}
Csampled1 sampled_1 vss {0.30f*cap_scale*wire_scale}
Csampled2 sampled_2 vss {0.30f*cap_scale*wire_scale}
Csampled3 sampled_3 vss {0.30f*cap_scale*wire_scale}
Csampled4 sampled_4 vss {0.30f*cap_scale*wire_scale}
Csampled5 sampled_5 vss {0.30f*cap_scale*wire_scale}
Csampled6 sampled_6 vss {0.30f*cap_scale*wire_scale}
Csampled7 sampled_7 vss {0.30f*cap_scale*wire_scale}
Csampled8 sampled_8 vss {0.30f*cap_scale*wire_scale}
Csampled9 sampled_9 vss {0.30f*cap_scale*wire_scale}
Csampled10 sampled_10 vss {0.30f*cap_scale*wire_scale}
Csampled11 sampled_11 vss {0.30f*cap_scale*wire_scale}
Csampled12 sampled_12 vss {0.30f*cap_scale*wire_scale}
Csampled13 sampled_13 vss {0.30f*cap_scale*wire_scale}
Csampled14 sampled_14 vss {0.30f*cap_scale*wire_scale}
Csampled15 sampled_15 vss {0.30f*cap_scale*wire_scale}
Xretime_driver ref_7 retime_clk vdd vss ref_buffer
Cretime_clk retime_clk vss {0.30f*cap_scale*wire_scale}

* RETIME CLOCK
* The code is retimed a delay chain after the sample edge, about 0.3 ns at
* ss, so the samplers have long resolved and the logic still has about
* 3.5 ns for its arithmetic. The chain inverts, so the falling edge on which
* the retime flops take the code follows the rising edge of ref_clk.
Xcode_delay retime_clk code_clk_n vdd vss tdc_retime_delay
Ccode_clk_n code_clk_n vss {0.30f*cap_scale*wire_scale}
Xcode_driver code_clk_n code_clk vdd vss ref_buffer
Ccode_clk code_clk vss {2.55f*cap_scale*wire_scale}
Xretime0 sampled_0 code_clk tdc_code_0 vdd vss tdc_retime
Xretime1 sampled_1 code_clk tdc_code_1 vdd vss tdc_retime
Xretime2 sampled_2 code_clk tdc_code_2 vdd vss tdc_retime
Xretime3 sampled_3 code_clk tdc_code_3 vdd vss tdc_retime
Xretime4 sampled_4 code_clk tdc_code_4 vdd vss tdc_retime
Xretime5 sampled_5 code_clk tdc_code_5 vdd vss tdc_retime
Xretime6 sampled_6 code_clk tdc_code_6 vdd vss tdc_retime
Xretime7 sampled_7 code_clk tdc_code_7 vdd vss tdc_retime
Xretime8 sampled_8 code_clk tdc_code_8 vdd vss tdc_retime
Xretime9 sampled_9 code_clk tdc_code_9 vdd vss tdc_retime
Xretime10 sampled_10 code_clk tdc_code_10 vdd vss tdc_retime
Xretime11 sampled_11 code_clk tdc_code_11 vdd vss tdc_retime
Xretime12 sampled_12 code_clk tdc_code_12 vdd vss tdc_retime
Xretime13 sampled_13 code_clk tdc_code_13 vdd vss tdc_retime
Xretime14 sampled_14 code_clk tdc_code_14 vdd vss tdc_retime
Xretime15 sampled_15 code_clk tdc_code_15 vdd vss tdc_retime
.ends tdc
