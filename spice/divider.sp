* divider: div2_tspc, div_counter and freq_counter

.subckt divider clk m_0 m_1 m_2 m_3 count_gate div_restart
+ freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4
+ freq_count_5 freq_count_6 freq_count_7 freq_count_8 freq_count_9
+ div vdd vss

Xhalf clk half vdd vss div2_tspc
Xcounter half m_0 m_1 m_2 m_3 div_restart div vdd vss div_counter
Xfrequency half count_gate
+ freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4
+ freq_count_5 freq_count_6 freq_count_7 freq_count_8 freq_count_9
+ vdd vss freq_counter

* f/2 clock between blocks
Chalf half vss {1f*cap_scale*wire_scale}
.ends divider
