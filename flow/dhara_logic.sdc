# Times in ps, loads in fF, as in the kit's Liberty.
current_design dhara_logic

# CLOCK
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# A code line runs 1 fF of wire to its code_driver, whose first inverter has
# the fins of INVx1 (0.68 fF at the fast corner). The other outputs are
# given the same load.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 1.7 [all_outputs]

# TDC AND FREQ_COUNTER
# The TDC retimes its code on its own clock, a delay chain after the sample
# edge, and that clock leaves the ref_clk net ahead of this block's tree, so
# the launch counts from the ref_clk pin. The maximum is the slow corner's
# launch and the minimum the fast corner's (TDC notes, Retime clock).
# freq_count is static whenever it is read, and is stated the same way.
set tdc_inputs [get_ports {tdc_code[*] freq_count[*]}]
set_input_delay -clock ref_clk -max 520 $tdc_inputs
set_input_delay -clock ref_clk -min 180 $tdc_inputs

# REGISTER PORT
# Launched and read back by flops outside on the same ref_clk, behind a tree
# like this one, so the delays count from the mean clock arrival at the
# registers once the tree is built. A quarter of the period is left for the
# wire.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set register_inputs [get_ports {reg_we reg_re reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -max 1000 $register_inputs
set_input_delay {*}$outside -min 20 $register_inputs
set status_outputs [get_ports {reg_rdata[*] locked lock_lost cal_fail reg_error}]
set_output_delay {*}$outside -max 1000 $status_outputs
set_output_delay {*}$outside -min 0 $status_outputs

# CODES AND CONTROLS TO THE ANALOG BLOCKS
# Every line must settle within 500 ps of the edge at the ref_clk pin. That
# delay costs the loop under 1 degree of phase at its 5.2 MHz crossover.
set analog_outputs [get_ports {coarse[*] fine_therm[*] fine_bin[*] m[*] count_gate div_restart tdc_dither[*] enable_n clk_enable}]
set_output_delay -clock ref_clk -max 3500 $analog_outputs
set_output_delay -clock ref_clk -min 0 $analog_outputs

# RESET
# rst_n clears the logic asynchronously and is released only through the
# two-flop synchroniser, so it has no hold or removal check. A bound of one
# reference cycle to the synchroniser is kept.
set_max_delay 4000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
