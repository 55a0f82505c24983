stand-in loop around the logic, 60 ps phase error from preset codes

.param vdd=0.7 cap_scale=1 wire_scale=1
.param f_centre=5.0e9 fine_step=6.5e-4 coarse_step=0.0205 fine_lock=33.5
.param ratio=20 phase_start=0.50319
.include ../../spice/logic_cosim.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_src 0 pulse(0 {vdd} 2n 30p 30p 1.97n 4n)
rref ref_src ref_clk 1k
cref ref_clk 0 {1f*cap_scale*wire_scale}
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})

* DCO AND DIVIDER
* Phase of the divided clock is held in div cycles on a 1 F capacitor. The DCO
* runs 975 ppm fast at the preset fine code 32, so the loop must pull it in.
bfine fine 0 v={(8*(v(fine_therm_0)+v(fine_therm_1)+v(fine_therm_2)+v(fine_therm_3)
+ +v(fine_therm_4)+v(fine_therm_5)+v(fine_therm_6))+4*v(fine_bin_2)+2*v(fine_bin_1)
+ +v(fine_bin_0))/vdd}
bcoarse coarse 0 v={(v(coarse_0)+2*v(coarse_1)+4*v(coarse_2)+8*v(coarse_3)+16*v(coarse_4)
+ +32*v(coarse_5)+64*v(coarse_6)+128*v(coarse_7)+256*v(coarse_8))/vdd}
bfreq freq 0 v={f_centre*(1-fine_step*(v(fine)-fine_lock))*(1-coarse_step*v(coarse))}
bphase 0 phase i={v(freq)/ratio}
cphase phase 0 1 ic={phase_start}
bdiv div 0 v={0.5*vdd*(1+tanh(200*sin(2*pi*v(phase))))}

* TDC
aref_d [ref_clk] [ref_d] bridge_in
adiv_d [div] [div_d] bridge_in
* A single threshold keeps x out of the behavioural TDC.
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model cell d_buffer rise_delay=10p fall_delay=10p input_load=1f
.model sampler d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p data_load=1f clk_load=1f set_load=1f reset_load=1f
.model invert d_inverter rise_delay=1p fall_delay=1p input_load=1f
.model code_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=20p t_fall=20p

aref0 ref_d ref_tap0 cell
aref1 ref_tap0 ref_tap1 cell
aref2 ref_tap1 ref_tap2 cell
aref3 ref_tap2 ref_tap3 cell
aref4 ref_tap3 ref_tap4 cell
aref5 ref_tap4 ref_tap5 cell
aref6 ref_tap5 ref_tap6 cell
aref7 ref_tap6 ref_tap7 cell
aref_n ref_d ref_n invert
adiv0 div_d tap0 cell
adiv1 tap0 tap1 cell
adiv2 tap1 tap2 cell
adiv3 tap2 tap3 cell
adiv4 tap3 tap4 cell
adiv5 tap4 tap5 cell
adiv6 tap5 tap6 cell
adiv7 tap6 tap7 cell
adiv8 tap7 tap8 cell
adiv9 tap8 tap9 cell
adiv10 tap9 tap10 cell
adiv11 tap10 tap11 cell
adiv12 tap11 tap12 cell
adiv13 tap12 tap13 cell
adiv14 tap13 tap14 cell
adiv15 tap14 tap15 cell
asample0 tap0 ref_tap7 NULL NULL sample0 NULL sampler
asample1 tap1 ref_tap7 NULL NULL sample1 NULL sampler
asample2 tap2 ref_tap7 NULL NULL sample2 NULL sampler
asample3 tap3 ref_tap7 NULL NULL sample3 NULL sampler
asample4 tap4 ref_tap7 NULL NULL sample4 NULL sampler
asample5 tap5 ref_tap7 NULL NULL sample5 NULL sampler
asample6 tap6 ref_tap7 NULL NULL sample6 NULL sampler
asample7 tap7 ref_tap7 NULL NULL sample7 NULL sampler
asample8 tap8 ref_tap7 NULL NULL sample8 NULL sampler
asample9 tap9 ref_tap7 NULL NULL sample9 NULL sampler
asample10 tap10 ref_tap7 NULL NULL sample10 NULL sampler
asample11 tap11 ref_tap7 NULL NULL sample11 NULL sampler
asample12 tap12 ref_tap7 NULL NULL sample12 NULL sampler
asample13 tap13 ref_tap7 NULL NULL sample13 NULL sampler
asample14 tap14 ref_tap7 NULL NULL sample14 NULL sampler
asample15 tap15 ref_tap7 NULL NULL sample15 NULL sampler
aretime0 sample0 ref_n NULL NULL code0 NULL sampler
aretime1 sample1 ref_n NULL NULL code1 NULL sampler
aretime2 sample2 ref_n NULL NULL code2 NULL sampler
aretime3 sample3 ref_n NULL NULL code3 NULL sampler
aretime4 sample4 ref_n NULL NULL code4 NULL sampler
aretime5 sample5 ref_n NULL NULL code5 NULL sampler
aretime6 sample6 ref_n NULL NULL code6 NULL sampler
aretime7 sample7 ref_n NULL NULL code7 NULL sampler
aretime8 sample8 ref_n NULL NULL code8 NULL sampler
aretime9 sample9 ref_n NULL NULL code9 NULL sampler
aretime10 sample10 ref_n NULL NULL code10 NULL sampler
aretime11 sample11 ref_n NULL NULL code11 NULL sampler
aretime12 sample12 ref_n NULL NULL code12 NULL sampler
aretime13 sample13 ref_n NULL NULL code13 NULL sampler
aretime14 sample14 ref_n NULL NULL code14 NULL sampler
aretime15 sample15 ref_n NULL NULL code15 NULL sampler
acode [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15]
+ [tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5 tdc_code_6 tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13 tdc_code_14 tdc_code_15] code_out

* LOGIC AND ITS REGISTER WRITE
* CTRL = lock at the ref edge at 10 ns, so the first sample in lock is at 10 ns.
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
vwe reg_we 0 pwl(0 0 8n 0 8.03n {vdd} 12n {vdd} 12.03n 0)
vdata0 reg_wdata_0 0 {vdd}
vdata1 reg_wdata_1 0 0
vdata2 reg_wdata_2 0 0
vdata3 reg_wdata_3 0 0
vdata4 reg_wdata_4 0 0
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
vaddr0 reg_addr_0 0 0
vaddr1 reg_addr_1 0 0
vaddr2 reg_addr_2 0 0
vaddr3 reg_addr_3 0 0
xlogic ref_clk rst_n tdc_code_0 tdc_code_1 tdc_code_2 tdc_code_3 tdc_code_4 tdc_code_5 tdc_code_6
+ tdc_code_7 tdc_code_8 tdc_code_9 tdc_code_10 tdc_code_11 tdc_code_12 tdc_code_13 tdc_code_14
+ tdc_code_15 freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4 freq_count_5
+ freq_count_6 freq_count_7 freq_count_8 freq_count_9 reg_we reg_addr_0 reg_addr_1 reg_addr_2
+ reg_addr_3 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3 reg_wdata_4 reg_wdata_5 reg_wdata_6
+ reg_wdata_7 reg_wdata_8 reg_wdata_9 reg_wdata_10 reg_wdata_11 reg_wdata_12 reg_wdata_13
+ reg_wdata_14 reg_wdata_15 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7
+ coarse_8 fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5
+ fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 m_0 m_1 m_2 m_3 count_gate locked reg_error enable_n
+ clk_enable vdd vss logic

* CODE LINE LOADS
c_coarse_0 coarse_0 0 {1f*cap_scale*wire_scale}
c_coarse_1 coarse_1 0 {1f*cap_scale*wire_scale}
c_coarse_2 coarse_2 0 {1f*cap_scale*wire_scale}
c_coarse_3 coarse_3 0 {1f*cap_scale*wire_scale}
c_coarse_4 coarse_4 0 {1f*cap_scale*wire_scale}
c_coarse_5 coarse_5 0 {1f*cap_scale*wire_scale}
c_coarse_6 coarse_6 0 {1f*cap_scale*wire_scale}
c_coarse_7 coarse_7 0 {1f*cap_scale*wire_scale}
c_coarse_8 coarse_8 0 {1f*cap_scale*wire_scale}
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

* TDC CODE AS A NUMBER
bcode code 0 v={(v(tdc_code_0)+v(tdc_code_1)+v(tdc_code_2)+v(tdc_code_3)+v(tdc_code_4)+v(tdc_code_5)+v(tdc_code_6)+v(tdc_code_7)
+ +v(tdc_code_8)+v(tdc_code_9)+v(tdc_code_10)+v(tdc_code_11)+v(tdc_code_12)+v(tdc_code_13)+v(tdc_code_14)+v(tdc_code_15))/vdd}

.options method=trap
.tran 1p 500n 0 1p uic

.control
run
meas tran code_first find v(code) at=13.5n
meas tran lock_time when v(locked)=0.35 rise=1
let lock_cycles = (lock_time - 10n) / 4n
print lock_cycles
meas tran code_final find v(code) at=499.5n
meas tran fine_final avg v(fine) from=436n to=500n
meas tran phase_early find v(phase) at=436n
meas tran phase_late find v(phase) at=500n
let ppm = 1e6 * ((phase_late - phase_early) * 20 / 64n / 5.0e9 - 1)
print ppm
meas tran code_max max v(code) from=436n to=500n
meas tran code_min min v(code) from=436n to=500n
wrdata standin_loop.txt v(code) v(fine) v(locked) v(phase)
.endc
.end
