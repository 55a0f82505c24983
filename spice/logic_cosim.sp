.subckt logic ref_clk rst_n tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5
+ tdc_code_6 tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13
+ tdc_code_14 tdc_code_15 freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4
+ freq_count_5 freq_count_6 freq_count_7 freq_count_8 freq_count_9 reg_we reg_re reg_addr_0
+ reg_addr_1 reg_addr_2 reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4
+ reg_wdata_5 reg_wdata_6 reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12
+ reg_wdata_13 reg_wdata_14 reg_wdata_15 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5
+ coarse_6 coarse_7 fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5
+ fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 m_0 m_1 m_2 m_3 count_gate locked reg_error enable_n
+ clk_enable div_restart reg_rdata_0 reg_rdata_1 reg_rdata_2 reg_rdata_3 reg_rdata_4 reg_rdata_5
+ reg_rdata_6 reg_rdata_7 reg_rdata_8 reg_rdata_9 reg_rdata_10 reg_rdata_11 reg_rdata_12
+ reg_rdata_13 reg_rdata_14 reg_rdata_15 tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail
+ vdd vss

* Thresholds at 30% and 70% of the supply, and every delay set because
* XSPICE defaults to 1 ns.
.model logic_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=1p fall_delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=20p t_fall=20p
.model logic_rtl d_cosim simulation="ivlng" sim_args=["dhara_cosim.vvp"] delay=1p

* INPUT BRIDGES
aadc [ %vd(ref_clk vss) %vd(rst_n vss) %vd(tdc_code_0 vss) %vd(tdc_code_1 vss) %vd(tdc_code_2 vss)
+ %vd(tdc_code_3 vss) %vd(tdc_code_4 vss) %vd(tdc_code_5 vss) %vd(tdc_code_6 vss)
+ %vd(tdc_code_7 vss) %vd(tdc_code_8 vss) %vd(tdc_code_9 vss) %vd(tdc_code_10 vss)
+ %vd(tdc_code_11 vss) %vd(tdc_code_12 vss) %vd(tdc_code_13 vss) %vd(tdc_code_14 vss)
+ %vd(tdc_code_15 vss) %vd(freq_count_0 vss) %vd(freq_count_1 vss) %vd(freq_count_2 vss)
+ %vd(freq_count_3 vss) %vd(freq_count_4 vss) %vd(freq_count_5 vss) %vd(freq_count_6 vss)
+ %vd(freq_count_7 vss) %vd(freq_count_8 vss) %vd(freq_count_9 vss) %vd(reg_we vss)
+ %vd(reg_addr_0 vss) %vd(reg_addr_1 vss) %vd(reg_addr_2 vss) %vd(reg_addr_3 vss)
+ %vd(reg_wdata_0 vss) %vd(reg_wdata_1 vss) %vd(reg_wdata_2 vss) %vd(reg_wdata_3 vss)
+ %vd(reg_wdata_4 vss) %vd(reg_wdata_5 vss) %vd(reg_wdata_6 vss) %vd(reg_wdata_7 vss)
+ %vd(reg_wdata_8 vss) %vd(reg_wdata_9 vss) %vd(reg_wdata_10 vss) %vd(reg_wdata_11 vss)
+ %vd(reg_wdata_12 vss) %vd(reg_wdata_13 vss) %vd(reg_wdata_14 vss) %vd(reg_wdata_15 vss)
+ %vd(reg_re vss) ] [
+ d_ref_clk d_rst_n d_tdc_code_0 d_tdc_code_1 d_tdc_code_2 d_tdc_code_3 d_tdc_code_4 d_tdc_code_5
+ d_tdc_code_6 d_tdc_code_7 d_tdc_code_8 d_tdc_code_9 d_tdc_code_10 d_tdc_code_11 d_tdc_code_12
+ d_tdc_code_13 d_tdc_code_14 d_tdc_code_15 d_freq_count_0 d_freq_count_1 d_freq_count_2
+ d_freq_count_3 d_freq_count_4 d_freq_count_5 d_freq_count_6 d_freq_count_7 d_freq_count_8
+ d_freq_count_9 d_reg_we d_reg_addr_0 d_reg_addr_1 d_reg_addr_2 d_reg_addr_3 d_reg_wdata_0
+ d_reg_wdata_1 d_reg_wdata_2 d_reg_wdata_3 d_reg_wdata_4 d_reg_wdata_5 d_reg_wdata_6 d_reg_wdata_7
+ d_reg_wdata_8 d_reg_wdata_9 d_reg_wdata_10 d_reg_wdata_11 d_reg_wdata_12 d_reg_wdata_13
+ d_reg_wdata_14 d_reg_wdata_15 d_reg_re ] logic_adc

* LOGIC
alogic [ d_ref_clk d_rst_n d_tdc_code_0 d_tdc_code_1 d_tdc_code_2 d_tdc_code_3 d_tdc_code_4
+ d_tdc_code_5 d_tdc_code_6 d_tdc_code_7 d_tdc_code_8 d_tdc_code_9 d_tdc_code_10 d_tdc_code_11
+ d_tdc_code_12 d_tdc_code_13 d_tdc_code_14 d_tdc_code_15 d_freq_count_0 d_freq_count_1
+ d_freq_count_2 d_freq_count_3 d_freq_count_4 d_freq_count_5 d_freq_count_6 d_freq_count_7
+ d_freq_count_8 d_freq_count_9 d_reg_we d_reg_addr_0 d_reg_addr_1 d_reg_addr_2 d_reg_addr_3
+ d_reg_wdata_0 d_reg_wdata_1 d_reg_wdata_2 d_reg_wdata_3 d_reg_wdata_4 d_reg_wdata_5 d_reg_wdata_6
+ d_reg_wdata_7 d_reg_wdata_8 d_reg_wdata_9 d_reg_wdata_10 d_reg_wdata_11 d_reg_wdata_12
+ d_reg_wdata_13 d_reg_wdata_14 d_reg_wdata_15 d_reg_re ] [ d_coarse_0 d_coarse_1 d_coarse_2
+ d_coarse_3 d_coarse_4 d_coarse_5 d_coarse_6 d_coarse_7 d_fine_therm_0 d_fine_therm_1
+ d_fine_therm_2 d_fine_therm_3 d_fine_therm_4 d_fine_therm_5 d_fine_therm_6 d_fine_bin_0
+ d_fine_bin_1 d_fine_bin_2 d_m_0 d_m_1 d_m_2 d_m_3 d_count_gate d_locked d_reg_error d_enable_n
+ d_clk_enable d_div_restart d_reg_rdata_0 d_reg_rdata_1 d_reg_rdata_2 d_reg_rdata_3 d_reg_rdata_4
+ d_reg_rdata_5 d_reg_rdata_6 d_reg_rdata_7 d_reg_rdata_8 d_reg_rdata_9 d_reg_rdata_10
+ d_reg_rdata_11 d_reg_rdata_12 d_reg_rdata_13 d_reg_rdata_14 d_reg_rdata_15 d_tdc_dither_0
+ d_tdc_dither_1 d_tdc_dither_2
+ d_lock_lost d_cal_fail ] logic_rtl

* OUTPUT BRIDGES
adac [ d_coarse_0 d_coarse_1 d_coarse_2 d_coarse_3 d_coarse_4 d_coarse_5 d_coarse_6 d_coarse_7
+ d_fine_therm_0 d_fine_therm_1 d_fine_therm_2 d_fine_therm_3 d_fine_therm_4 d_fine_therm_5
+ d_fine_therm_6 d_fine_bin_0 d_fine_bin_1 d_fine_bin_2 d_m_0 d_m_1 d_m_2 d_m_3 d_count_gate
+ d_locked d_reg_error d_enable_n d_clk_enable d_div_restart d_reg_rdata_0 d_reg_rdata_1
+ d_reg_rdata_2 d_reg_rdata_3 d_reg_rdata_4 d_reg_rdata_5 d_reg_rdata_6 d_reg_rdata_7 d_reg_rdata_8
+ d_reg_rdata_9 d_reg_rdata_10 d_reg_rdata_11 d_reg_rdata_12 d_reg_rdata_13 d_reg_rdata_14
+ d_reg_rdata_15 d_tdc_dither_0 d_tdc_dither_1 d_tdc_dither_2 d_lock_lost d_cal_fail ]
+ [ %vd(coarse_0 vss) %vd(coarse_1 vss)
+ %vd(coarse_2 vss) %vd(coarse_3 vss) %vd(coarse_4 vss) %vd(coarse_5 vss) %vd(coarse_6 vss)
+ %vd(coarse_7 vss) %vd(fine_therm_0 vss) %vd(fine_therm_1 vss) %vd(fine_therm_2 vss)
+ %vd(fine_therm_3 vss) %vd(fine_therm_4 vss) %vd(fine_therm_5 vss) %vd(fine_therm_6 vss)
+ %vd(fine_bin_0 vss) %vd(fine_bin_1 vss) %vd(fine_bin_2 vss) %vd(m_0 vss) %vd(m_1 vss) %vd(m_2 vss)
+ %vd(m_3 vss) %vd(count_gate vss) %vd(locked vss) %vd(reg_error vss) %vd(enable_n vss)
+ %vd(clk_enable vss) %vd(div_restart vss) %vd(reg_rdata_0 vss) %vd(reg_rdata_1 vss)
+ %vd(reg_rdata_2 vss) %vd(reg_rdata_3 vss) %vd(reg_rdata_4 vss) %vd(reg_rdata_5 vss)
+ %vd(reg_rdata_6 vss) %vd(reg_rdata_7 vss) %vd(reg_rdata_8 vss) %vd(reg_rdata_9 vss)
+ %vd(reg_rdata_10 vss) %vd(reg_rdata_11 vss) %vd(reg_rdata_12 vss) %vd(reg_rdata_13 vss)
+ %vd(reg_rdata_14 vss) %vd(reg_rdata_15 vss) %vd(tdc_dither_0 vss) %vd(tdc_dither_1 vss)
+ %vd(tdc_dither_2 vss) %vd(lock_lost vss)
+ %vd(cal_fail vss) ] logic_dac

.ends logic
