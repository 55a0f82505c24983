.subckt pll_top ref_in clk_out vdd vdd_dco vss rst_n reg_we reg_addr_0 reg_addr_1 reg_addr_2
+ reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6
+ reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13
+ reg_wdata_14 reg_wdata_15 locked reg_error reg_re reg_rdata_0 reg_rdata_1 reg_rdata_2 reg_rdata_3
+ reg_rdata_4 reg_rdata_5 reg_rdata_6 reg_rdata_7 reg_rdata_8 reg_rdata_9 reg_rdata_10 reg_rdata_11
+ reg_rdata_12 reg_rdata_13 reg_rdata_14 reg_rdata_15 lock_lost cal_fail

* REFERENCE AND TDC
Xref_buffer ref_in ref_clk vdd vss ref_buffer
Xtdc div ref_clk tdc_dither_0 tdc_dither_1 tdc_dither_2 tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3
+ tdc_code_4 tdc_code_5 tdc_code_6 tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11
+ tdc_code_12 tdc_code_13 tdc_code_14 tdc_code_15 vdd vss tdc

* OSCILLATOR
Xdco ring_out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7
+ fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5 fine_therm_6
+ fine_bin_0 fine_bin_1 fine_bin_2 enable_n vdd_dco vdd vss dco
Xdco_buffer ring_out dco_clk div_out vdd vss dco_buffer
Xclk_gate dco_clk clk_enable enable_n clk_out vdd vss clk_gate

* vdd_dco is a pin of its own, for a bump and package path apart from vdd,
* so that the logic's 250 MHz charge does not drop across the ring's supply.
* Its decoupling is placed beside the ring.
Cdecouple_dco vdd_dco vss {50p*cap_scale}
Cdecouple vdd vss {20p*cap_scale}

* DIVIDERS
Xdivider div_out m_0 m_1 m_2 m_3 count_gate div_restart freq_count_0 freq_count_1 freq_count_2 freq_count_3
+ freq_count_4 freq_count_5 freq_count_6 freq_count_7 freq_count_8 freq_count_9 div vdd vss divider

* LOGIC
Xlogic ref_clk rst_n tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5 tdc_code_6
+ tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13 tdc_code_14
+ tdc_code_15 freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4 freq_count_5
+ freq_count_6 freq_count_7 freq_count_8 freq_count_9 reg_we reg_re reg_addr_0 reg_addr_1 reg_addr_2
+ reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6
+ reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13
+ reg_wdata_14 reg_wdata_15 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7
+ fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5 fine_therm_6
+ fine_bin_0 fine_bin_1 fine_bin_2 m_0 m_1 m_2 m_3 count_gate locked reg_error enable_n clk_enable
+ div_restart reg_rdata_0 reg_rdata_1 reg_rdata_2 reg_rdata_3 reg_rdata_4 reg_rdata_5 reg_rdata_6
+ reg_rdata_7 reg_rdata_8 reg_rdata_9 reg_rdata_10 reg_rdata_11 reg_rdata_12 reg_rdata_13
+ reg_rdata_14 reg_rdata_15 tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail vdd vss logic

* The logic's clock input in the routed flow: the tree's root buffer and
* 5.24 fF of its own wire.
Clogic_clock ref_clk vss {(2.18f + 5.24f*wire_scale)*cap_scale}

* WIRE LOADS BETWEEN BLOCKS
Cwire_ref_clk ref_clk vss {1f*cap_scale*wire_scale}
Cwire_div div vss {1f*cap_scale*wire_scale}
Cwire_div_out div_out vss {1f*cap_scale*wire_scale}
Cwire_clk_out clk_out vss {10f*cap_scale*wire_scale}
Cwire_dco_clk dco_clk vss {1f*cap_scale*wire_scale}
Cwire_clk_enable clk_enable vss {1f*cap_scale*wire_scale}
Cwire_enable_n enable_n vss {1f*cap_scale*wire_scale}
Cwire_coarse_0 coarse_0 vss {1f*cap_scale*wire_scale}
Cwire_coarse_1 coarse_1 vss {1f*cap_scale*wire_scale}
Cwire_coarse_2 coarse_2 vss {1f*cap_scale*wire_scale}
Cwire_coarse_3 coarse_3 vss {1f*cap_scale*wire_scale}
Cwire_coarse_4 coarse_4 vss {1f*cap_scale*wire_scale}
Cwire_coarse_5 coarse_5 vss {1f*cap_scale*wire_scale}
Cwire_coarse_6 coarse_6 vss {1f*cap_scale*wire_scale}
Cwire_coarse_7 coarse_7 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_0 fine_therm_0 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_1 fine_therm_1 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_2 fine_therm_2 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_3 fine_therm_3 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_4 fine_therm_4 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_5 fine_therm_5 vss {1f*cap_scale*wire_scale}
Cwire_fine_therm_6 fine_therm_6 vss {1f*cap_scale*wire_scale}
Cwire_fine_bin_0 fine_bin_0 vss {1f*cap_scale*wire_scale}
Cwire_fine_bin_1 fine_bin_1 vss {1f*cap_scale*wire_scale}
Cwire_fine_bin_2 fine_bin_2 vss {1f*cap_scale*wire_scale}
Cwire_m_0 m_0 vss {1f*cap_scale*wire_scale}
Cwire_m_1 m_1 vss {1f*cap_scale*wire_scale}
Cwire_m_2 m_2 vss {1f*cap_scale*wire_scale}
Cwire_m_3 m_3 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_0 freq_count_0 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_1 freq_count_1 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_2 freq_count_2 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_3 freq_count_3 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_4 freq_count_4 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_5 freq_count_5 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_6 freq_count_6 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_7 freq_count_7 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_8 freq_count_8 vss {1f*cap_scale*wire_scale}
Cwire_freq_count_9 freq_count_9 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_0 tdc_code_0 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_1 tdc_code_1 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_2 tdc_code_2 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_3 tdc_code_3 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_4 tdc_code_4 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_5 tdc_code_5 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_6 tdc_code_6 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_7 tdc_code_7 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_8 tdc_code_8 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_9 tdc_code_9 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_10 tdc_code_10 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_11 tdc_code_11 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_12 tdc_code_12 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_13 tdc_code_13 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_14 tdc_code_14 vss {1f*cap_scale*wire_scale}
Cwire_tdc_code_15 tdc_code_15 vss {1f*cap_scale*wire_scale}
Cwire_tdc_dither_0 tdc_dither_0 vss {1f*cap_scale*wire_scale}
Cwire_tdc_dither_1 tdc_dither_1 vss {1f*cap_scale*wire_scale}
Cwire_tdc_dither_2 tdc_dither_2 vss {1f*cap_scale*wire_scale}
Cwire_count_gate count_gate vss {1f*cap_scale*wire_scale}
Cwire_lock_lost lock_lost vss {1f*cap_scale*wire_scale}
Cwire_cal_fail cal_fail vss {1f*cap_scale*wire_scale}
Cwire_reg_re reg_re vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_0 reg_rdata_0 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_1 reg_rdata_1 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_2 reg_rdata_2 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_3 reg_rdata_3 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_4 reg_rdata_4 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_5 reg_rdata_5 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_6 reg_rdata_6 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_7 reg_rdata_7 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_8 reg_rdata_8 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_9 reg_rdata_9 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_10 reg_rdata_10 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_11 reg_rdata_11 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_12 reg_rdata_12 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_13 reg_rdata_13 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_14 reg_rdata_14 vss {1f*cap_scale*wire_scale}
Cwire_reg_rdata_15 reg_rdata_15 vss {1f*cap_scale*wire_scale}

Cwire_div_restart div_restart vss {1f*cap_scale*wire_scale}
.ends pll_top
