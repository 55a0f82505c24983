logic d_cosim demonstration

.param vdd=0.7
.include ../../spice/logic_cosim.sp

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 1.97n 4n)
rclk clk_src ref_clk 1k
vrst rst_n 0 pwl(0 0 10n 0 10.03n {vdd})

* TDC CODE, NINE ONES (e = +1)
vtdc0 tdc_code_0 0 {vdd}
vtdc1 tdc_code_1 0 {vdd}
vtdc2 tdc_code_2 0 {vdd}
vtdc3 tdc_code_3 0 {vdd}
vtdc4 tdc_code_4 0 {vdd}
vtdc5 tdc_code_5 0 {vdd}
vtdc6 tdc_code_6 0 {vdd}
vtdc7 tdc_code_7 0 {vdd}
vtdc8 tdc_code_8 0 {vdd}
vtdc9 tdc_code_9 0 {0}
vtdc10 tdc_code_10 0 {0}
vtdc11 tdc_code_11 0 {0}
vtdc12 tdc_code_12 0 {0}
vtdc13 tdc_code_13 0 {0}
vtdc14 tdc_code_14 0 {0}
vtdc15 tdc_code_15 0 {0}

* FREQUENCY COUNT
vcount0 freq_count_0 0 0
vcount1 freq_count_1 0 0
vcount2 freq_count_2 0 0
vcount3 freq_count_3 0 0
vcount4 freq_count_4 0 0
vcount5 freq_count_5 0 0
vcount6 freq_count_6 0 0
vcount7 freq_count_7 0 0
vcount8 freq_count_8 0 0
vcount9 freq_count_9 0 0

* REGISTER WRITES
* FINE = 20 at 30 ns, CTRL = lock at 50 ns, RATIO = 11 (rejected) at 70 ns
vwe reg_we 0 pwl(0 0 29n 0 29.03n {vdd} 33n {vdd} 33.03n 0 49n 0 49.03n {vdd} 53n {vdd} 53.03n 0
+ 69n 0 69.03n {vdd} 73n {vdd} 73.03n 0)
vaddr0 reg_addr_0 0 pwl(0 {vdd} 40n {vdd} 40.03n 0 60n 0 60.03n {vdd})
vaddr1 reg_addr_1 0 pwl(0 {vdd} 40n {vdd} 40.03n 0)
vaddr2 reg_addr_2 0 0
vaddr3 reg_addr_3 0 0
vdata0 reg_wdata_0 0 pwl(0 {0*vdd} 40n {0*vdd} 40.03n {1*vdd} 60n {1*vdd} 60.03n {1*vdd})
vdata1 reg_wdata_1 0 pwl(0 {0*vdd} 40n {0*vdd} 40.03n {0*vdd} 60n {0*vdd} 60.03n {1*vdd})
vdata2 reg_wdata_2 0 pwl(0 {1*vdd} 40n {1*vdd} 40.03n {0*vdd} 60n {0*vdd} 60.03n {0*vdd})
vdata3 reg_wdata_3 0 pwl(0 {0*vdd} 40n {0*vdd} 40.03n {0*vdd} 60n {0*vdd} 60.03n {1*vdd})
vdata4 reg_wdata_4 0 pwl(0 {1*vdd} 40n {1*vdd} 40.03n {0*vdd} 60n {0*vdd} 60.03n {0*vdd})
vdata5 reg_wdata_5 0 0
vdata6 reg_wdata_6 0 0
vdata7 reg_wdata_7 0 0
vdata8 reg_wdata_8 0 0
vdata9 reg_wdata_9 0 0
vdata10 reg_wdata_10 0 0
vdata11 reg_wdata_11 0 0
vdata12 reg_wdata_12 0 0
vdata13 reg_wdata_13 0 0
vdata14 reg_wdata_14 0 0
vdata15 reg_wdata_15 0 0

vre reg_re 0 0

* LOGIC
xlogic ref_clk rst_n tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5 tdc_code_6
+ tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13 tdc_code_14
+ tdc_code_15 freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4 freq_count_5
+ freq_count_6 freq_count_7 freq_count_8 freq_count_9 reg_we reg_re reg_addr_0 reg_addr_1 reg_addr_2
+ reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6
+ reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13
+ reg_wdata_14 reg_wdata_15 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7
+ fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5 fine_therm_6
+ fine_bin_0 fine_bin_1 fine_bin_2 m_0 m_1 m_2 m_3 count_gate locked reg_error enable_n
+ clk_enable div_restart reg_rdata_0 reg_rdata_1 reg_rdata_2 reg_rdata_3 reg_rdata_4 reg_rdata_5
+ reg_rdata_6 reg_rdata_7 reg_rdata_8 reg_rdata_9 reg_rdata_10 reg_rdata_11 reg_rdata_12
+ reg_rdata_13 reg_rdata_14 reg_rdata_15 tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail
+ vdd vss logic

* CODE LINE LOADS
c_coarse_0 coarse_0 0 {1f*cap_scale*wire_scale}
c_coarse_1 coarse_1 0 {1f*cap_scale*wire_scale}
c_coarse_2 coarse_2 0 {1f*cap_scale*wire_scale}
c_coarse_3 coarse_3 0 {1f*cap_scale*wire_scale}
c_coarse_4 coarse_4 0 {1f*cap_scale*wire_scale}
c_coarse_5 coarse_5 0 {1f*cap_scale*wire_scale}
c_coarse_6 coarse_6 0 {1f*cap_scale*wire_scale}
c_coarse_7 coarse_7 0 {1f*cap_scale*wire_scale}
c_fine_therm_0 fine_therm_0 0 {1f*cap_scale*wire_scale}
c_fine_therm_1 fine_therm_1 0 {1f*cap_scale*wire_scale}
c_fine_therm_2 fine_therm_2 0 {1f*cap_scale*wire_scale}
c_fine_therm_3 fine_therm_3 0 {1f*cap_scale*wire_scale}
c_fine_therm_4 fine_therm_4 0 {1f*cap_scale*wire_scale}
c_fine_therm_5 fine_therm_5 0 {1f*cap_scale*wire_scale}
c_fine_therm_6 fine_therm_6 0 {1f*cap_scale*wire_scale}
c_fine_bin_0 fine_bin_0 0 {1f*cap_scale*wire_scale}
c_fine_bin_1 fine_bin_1 0 {1f*cap_scale*wire_scale}
c_fine_bin_2 fine_bin_2 0 {1f*cap_scale*wire_scale}
c_m_0 m_0 0 {1f*cap_scale*wire_scale}
c_m_1 m_1 0 {1f*cap_scale*wire_scale}
c_m_2 m_2 0 {1f*cap_scale*wire_scale}
c_m_3 m_3 0 {1f*cap_scale*wire_scale}
c_count_gate count_gate 0 {1f*cap_scale*wire_scale}
c_locked locked 0 {1f*cap_scale*wire_scale}
c_reg_error reg_error 0 {1f*cap_scale*wire_scale}
c_enable_n enable_n 0 {1f*cap_scale*wire_scale}
c_clk_enable clk_enable 0 {1f*cap_scale*wire_scale}
c_div_restart div_restart 0 {1f*cap_scale*wire_scale}
.param cap_scale=1 wire_scale=1

* FINE CODE AS A NUMBER
bfine fine 0 v={(8*(v(fine_therm_0)+v(fine_therm_1)+v(fine_therm_2)+v(fine_therm_3)+v(fine_therm_4)
+ +v(fine_therm_5)+v(fine_therm_6))+4*v(fine_bin_2)+2*v(fine_bin_1)+v(fine_bin_0))/vdd}
bm m 0 v={(8*v(m_3)+4*v(m_2)+2*v(m_1)+v(m_0))/vdd}

.options method=trap
.tran 2p 200n 0 10p

.control
run
meas tran fine_reset find v(fine) at=28n
meas tran fine_bypass find v(fine) at=48n
meas tran fine_lock_100 find v(fine) at=100.5n
meas tran fine_lock_200 find v(fine) at=199.5n
meas tran m_value find v(m) at=199.5n
meas tran error_flag find v(reg_error) at=199.5n
meas tran locked_flag find v(locked) at=199.5n
.endc
.end
