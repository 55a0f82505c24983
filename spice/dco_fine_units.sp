* THERMOMETER ELEMENT
.subckt dco_fine_x8 node ctl vdd vss
Xunit_0 node ctl vdd vss dco_fine_unit
Xunit_1 node ctl vdd vss dco_fine_unit
Xunit_2 node ctl vdd vss dco_fine_unit
Xunit_3 node ctl vdd vss dco_fine_unit
Xunit_4 node ctl vdd vss dco_fine_unit
Xunit_5 node ctl vdd vss dco_fine_unit
Xunit_6 node ctl vdd vss dco_fine_unit
Xunit_7 node ctl vdd vss dco_fine_unit
.ends dco_fine_x8

* BINARY CELLS
.subckt dco_fine_x4 node ctl vdd vss
Xunit_0 node ctl vdd vss dco_fine_unit
Xunit_1 node ctl vdd vss dco_fine_unit
Xunit_2 node ctl vdd vss dco_fine_unit
Xunit_3 node ctl vdd vss dco_fine_unit
.ends dco_fine_x4

.subckt dco_fine_x2 node ctl vdd vss
Xunit_0 node ctl vdd vss dco_fine_unit
Xunit_1 node ctl vdd vss dco_fine_unit
.ends dco_fine_x2
