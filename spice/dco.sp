.subckt dco ring_out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7 fine_therm_0 fine_therm_1 fine_therm_2 fine_therm_3 fine_therm_4 fine_therm_5 fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 enable_n vdd_dco vdd vss

* RING
* Only stage 0 is switched. With its header off, stage 0's pull-down and
* the hold bring ring_out low, and stages 1 and 2 settle to ring_1 high and
* ring_2 low, so the ring stops with its clock low and restarts with a whole
* edge. The other headers stay on so that every stage has the same device.
Xstage_0 ring_2 ring_out header_gate vdd_dco vss dco_stage
Xstage_1 ring_out ring_1 vss vdd_dco vss dco_stage
Xstage_2 ring_1 ring_2 vss vdd_dco vss dco_stage

* ENABLE
Xenable enable_n header_gate ring_out vdd vss dco_enable

* CODE DRIVERS
Xdrive_coarse_0 coarse_0 coarse_0_bank vdd vss code_driver
Xdrive_coarse_1 coarse_1 coarse_1_bank vdd vss code_driver
Xdrive_coarse_2 coarse_2 coarse_2_bank vdd vss code_driver
Xdrive_coarse_3 coarse_3 coarse_3_bank vdd vss code_driver
Xdrive_coarse_4 coarse_4 coarse_4_bank vdd vss code_driver
Xdrive_coarse_5 coarse_5 coarse_5_bank vdd vss code_driver
Xdrive_coarse_6 coarse_6 coarse_6_bank vdd vss code_driver
Xdrive_coarse_7 coarse_7 coarse_7_bank vdd vss code_driver
Xdrive_fine_therm_0 fine_therm_0 fine_therm_0_bank vdd vss code_driver
Xdrive_fine_therm_1 fine_therm_1 fine_therm_1_bank vdd vss code_driver
Xdrive_fine_therm_2 fine_therm_2 fine_therm_2_bank vdd vss code_driver
Xdrive_fine_therm_3 fine_therm_3 fine_therm_3_bank vdd vss code_driver
Xdrive_fine_therm_4 fine_therm_4 fine_therm_4_bank vdd vss code_driver
Xdrive_fine_therm_5 fine_therm_5 fine_therm_5_bank vdd vss code_driver
Xdrive_fine_therm_6 fine_therm_6 fine_therm_6_bank vdd vss code_driver
Xdrive_fine_bin_0 fine_bin_0 fine_bin_0_bank vdd vss code_driver
Xdrive_fine_bin_1 fine_bin_1 fine_bin_1_bank vdd vss code_driver
Xdrive_fine_bin_2 fine_bin_2 fine_bin_2_bank vdd vss code_driver

* BANKS
* ring_out
Xfine_ring_out_t0_0 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_1 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_2 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_3 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_4 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_5 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_6 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t0_7 ring_out fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_0 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_1 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_2 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_3 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_4 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_5 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_6 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t1_7 ring_out fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_0 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_1 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_2 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_3 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_4 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_5 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_6 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t2_7 ring_out fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_0 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_1 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_2 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_3 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_4 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_5 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_6 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t3_7 ring_out fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_0 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_1 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_2 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_3 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_4 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_5 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_6 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t4_7 ring_out fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_0 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_1 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_2 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_3 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_4 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_5 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_6 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t5_7 ring_out fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_0 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_1 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_2 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_3 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_4 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_5 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_6 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_t6_7 ring_out fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b0_0 ring_out fine_bin_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b1_0 ring_out fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b1_1 ring_out fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b2_0 ring_out fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b2_1 ring_out fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b2_2 ring_out fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_out_b2_3 ring_out fine_bin_2_bank vdd_dco vss dco_fine_unit
Xcoarse_ring_out_0 ring_out coarse_0_bank vdd_dco vss dco_coarse_cell weight=1
Xcoarse_ring_out_1 ring_out coarse_1_bank vdd_dco vss dco_coarse_cell weight=2
Xcoarse_ring_out_2 ring_out coarse_2_bank vdd_dco vss dco_coarse_cell weight=4
Xcoarse_ring_out_3 ring_out coarse_3_bank vdd_dco vss dco_coarse_cell weight=8
Xcoarse_ring_out_4 ring_out coarse_4_bank vdd_dco vss dco_coarse_cell weight=16
Xcoarse_ring_out_5 ring_out coarse_5_bank vdd_dco vss dco_coarse_cell weight=32
Xcoarse_ring_out_6 ring_out coarse_6_bank vdd_dco vss dco_coarse_cell weight=64
Xcoarse_ring_out_7 ring_out coarse_7_bank vdd_dco vss dco_coarse_cell weight=128
* ring_1
Xfine_ring_1_t0_0 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_1 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_2 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_3 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_4 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_5 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_6 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t0_7 ring_1 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_0 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_1 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_2 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_3 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_4 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_5 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_6 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t1_7 ring_1 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_0 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_1 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_2 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_3 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_4 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_5 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_6 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t2_7 ring_1 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_0 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_1 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_2 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_3 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_4 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_5 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_6 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t3_7 ring_1 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_0 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_1 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_2 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_3 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_4 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_5 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_6 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t4_7 ring_1 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_0 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_1 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_2 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_3 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_4 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_5 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_6 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t5_7 ring_1 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_0 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_1 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_2 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_3 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_4 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_5 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_6 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_t6_7 ring_1 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b0_0 ring_1 fine_bin_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b1_0 ring_1 fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b1_1 ring_1 fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b2_0 ring_1 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b2_1 ring_1 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b2_2 ring_1 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_1_b2_3 ring_1 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xcoarse_ring_1_0 ring_1 coarse_0_bank vdd_dco vss dco_coarse_cell weight=1
Xcoarse_ring_1_1 ring_1 coarse_1_bank vdd_dco vss dco_coarse_cell weight=2
Xcoarse_ring_1_2 ring_1 coarse_2_bank vdd_dco vss dco_coarse_cell weight=4
Xcoarse_ring_1_3 ring_1 coarse_3_bank vdd_dco vss dco_coarse_cell weight=8
Xcoarse_ring_1_4 ring_1 coarse_4_bank vdd_dco vss dco_coarse_cell weight=16
Xcoarse_ring_1_5 ring_1 coarse_5_bank vdd_dco vss dco_coarse_cell weight=32
Xcoarse_ring_1_6 ring_1 coarse_6_bank vdd_dco vss dco_coarse_cell weight=64
Xcoarse_ring_1_7 ring_1 coarse_7_bank vdd_dco vss dco_coarse_cell weight=128
* ring_2
Xfine_ring_2_t0_0 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_1 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_2 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_3 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_4 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_5 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_6 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t0_7 ring_2 fine_therm_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_0 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_1 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_2 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_3 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_4 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_5 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_6 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t1_7 ring_2 fine_therm_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_0 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_1 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_2 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_3 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_4 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_5 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_6 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t2_7 ring_2 fine_therm_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_0 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_1 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_2 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_3 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_4 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_5 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_6 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t3_7 ring_2 fine_therm_3_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_0 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_1 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_2 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_3 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_4 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_5 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_6 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t4_7 ring_2 fine_therm_4_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_0 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_1 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_2 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_3 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_4 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_5 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_6 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t5_7 ring_2 fine_therm_5_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_0 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_1 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_2 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_3 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_4 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_5 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_6 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_t6_7 ring_2 fine_therm_6_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b0_0 ring_2 fine_bin_0_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b1_0 ring_2 fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b1_1 ring_2 fine_bin_1_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b2_0 ring_2 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b2_1 ring_2 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b2_2 ring_2 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xfine_ring_2_b2_3 ring_2 fine_bin_2_bank vdd_dco vss dco_fine_unit
Xcoarse_ring_2_0 ring_2 coarse_0_bank vdd_dco vss dco_coarse_cell weight=1
Xcoarse_ring_2_1 ring_2 coarse_1_bank vdd_dco vss dco_coarse_cell weight=2
Xcoarse_ring_2_2 ring_2 coarse_2_bank vdd_dco vss dco_coarse_cell weight=4
Xcoarse_ring_2_3 ring_2 coarse_3_bank vdd_dco vss dco_coarse_cell weight=8
Xcoarse_ring_2_4 ring_2 coarse_4_bank vdd_dco vss dco_coarse_cell weight=16
Xcoarse_ring_2_5 ring_2 coarse_5_bank vdd_dco vss dco_coarse_cell weight=32
Xcoarse_ring_2_6 ring_2 coarse_6_bank vdd_dco vss dco_coarse_cell weight=64
Xcoarse_ring_2_7 ring_2 coarse_7_bank vdd_dco vss dco_coarse_cell weight=128

* WIRE LOADS
* Every ring node spans its bank, with 73 cells on it.
Cwire_ring_out ring_out vss {(2f+73*0.15f)*cap_scale*wire_scale}
Cwire_ring_1 ring_1 vss {(2f+73*0.15f)*cap_scale*wire_scale}
Cwire_ring_2 ring_2 vss {(2f+73*0.15f)*cap_scale*wire_scale}
* The buffer loads ring_out only, so the other nodes carry a matching dummy.
Cdummy_ring_1 ring_1 vss {2f*cap_scale}
Cdummy_ring_2 ring_2 vss {2f*cap_scale}
Cwire_header_gate header_gate vss {(1f+2*0.15f)*cap_scale*wire_scale}
Cwire_coarse_0_bank coarse_0_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_1_bank coarse_1_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_2_bank coarse_2_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_3_bank coarse_3_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_4_bank coarse_4_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_5_bank coarse_5_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_6_bank coarse_6_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_coarse_7_bank coarse_7_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_0_bank fine_therm_0_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_1_bank fine_therm_1_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_2_bank fine_therm_2_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_3_bank fine_therm_3_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_4_bank fine_therm_4_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_5_bank fine_therm_5_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_therm_6_bank fine_therm_6_bank vss {(1f+25*0.15f)*cap_scale*wire_scale}
Cwire_fine_bin_0_bank fine_bin_0_bank vss {(1f+4*0.15f)*cap_scale*wire_scale}
Cwire_fine_bin_1_bank fine_bin_1_bank vss {(1f+7*0.15f)*cap_scale*wire_scale}
Cwire_fine_bin_2_bank fine_bin_2_bank vss {(1f+13*0.15f)*cap_scale*wire_scale}
.ends dco
