v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOCAL CLOCK} -20 -100 0 0 0.3 0.3 {}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
T {2 fins: inverse clock for four clocked devices} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=2}
T {2 fins: inverse clock for four clocked devices} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {MASTER, OPEN WHILE CLK IS HIGH} 480 -100 0 0 0.3 0.3 {}
C {pfet.sym} 500 0 0 0 {name=Np2 model=pmos_lvt l=20n nfin=2}
T {2 fins: master input, stacked} 560 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=master_up}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {pfet.sym} 500 200 0 0 {name=Np3 model=pmos_lvt l=20n nfin=2}
T {2 fins: master input clock} 560 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=master_n}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=master_up}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=vdd}
C {nfet.sym} 500 400 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=2}
T {2 fins: master input clock} 560 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 1 {name=l17 lab=master_n}
C {lab_pin.sym} 480 400 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 520 430 0 1 {name=l19 lab=master_foot}
C {lab_pin.sym} 520 400 0 1 {name=l20 lab=vss}
C {nfet.sym} 500 600 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=2}
T {2 fins: master input, stacked} 560 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 570 0 1 {name=l21 lab=master_foot}
C {lab_pin.sym} 480 600 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 520 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l24 lab=vss}
C {pfet.sym} 500 800 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
T {2 fins: master inverter, half of the resolving loop} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 770 0 1 {name=l25 lab=master}
C {lab_pin.sym} 480 800 0 0 {name=l26 lab=master_n}
C {lab_pin.sym} 520 830 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l28 lab=vdd}
C {nfet.sym} 500 1000 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=2}
T {2 fins: master inverter, half of the resolving loop} 560 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 1 {name=l29 lab=master}
C {lab_pin.sym} 480 1000 0 0 {name=l30 lab=master_n}
C {lab_pin.sym} 520 1030 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 1000 0 1 {name=l32 lab=vss}
C {pfet.sym} 500 1200 0 0 {name=Np5 model=pmos_lvt l=20n nfin=3}
T {3 fins: master keeper, 4.5 to 5 ps time constant at ss} 560 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1170 0 1 {name=l33 lab=master_hold_up}
C {lab_pin.sym} 480 1200 0 0 {name=l34 lab=master}
C {lab_pin.sym} 520 1230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 1200 0 1 {name=l36 lab=vdd}
C {pfet.sym} 500 1400 0 0 {name=Np6 model=pmos_lvt l=20n nfin=3}
T {3 fins: keeper on while clk is low} 560 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1370 0 1 {name=l37 lab=master_n}
C {lab_pin.sym} 480 1400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 520 1430 0 1 {name=l39 lab=master_hold_up}
C {lab_pin.sym} 520 1400 0 1 {name=l40 lab=vdd}
C {nfet.sym} 500 1600 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=3}
T {3 fins: keeper on while clk is low} 560 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1570 0 1 {name=l41 lab=master_n}
C {lab_pin.sym} 480 1600 0 0 {name=l42 lab=clk_n}
C {lab_pin.sym} 520 1630 0 1 {name=l43 lab=master_hold_foot}
C {lab_pin.sym} 520 1600 0 1 {name=l44 lab=vss}
C {nfet.sym} 500 1800 0 0 {name=Nn6 model=nmos_lvt l=20n nfin=3}
T {3 fins: master keeper, 4.5 to 5 ps time constant at ss} 560 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1770 0 1 {name=l45 lab=master_hold_foot}
C {lab_pin.sym} 480 1800 0 0 {name=l46 lab=master}
C {lab_pin.sym} 520 1830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l48 lab=vss}
C {nfet.sym} 500 2000 0 0 {name=Nn16 model=nmos_lvt l=20n nfin=4}
T {4 fins: clears the master while the ring is stopped, over Np4 if master_n was left low, so the first pulse after a restart is not passed} 560 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1970 0 1 {name=l153 lab=master}
C {lab_pin.sym} 480 2000 0 0 {name=l154 lab=enable_n}
C {lab_pin.sym} 520 2030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 520 2000 0 1 {name=l156 lab=vss}
T {SLAVE, OPEN WHILE CLK IS LOW} 980 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1000 0 0 0 {name=Np7 model=pmos_lvt l=20n nfin=2}
T {2 fins: slave input, follows the master within the low phase} 1060 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=slave_up}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=master_n}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdd}
C {pfet.sym} 1000 200 0 0 {name=Np8 model=pmos_lvt l=20n nfin=2}
T {2 fins: slave input clock} 1060 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=state}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1020 230 0 1 {name=l55 lab=slave_up}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {nfet.sym} 1000 400 0 0 {name=Nn7 model=nmos_lvt l=20n nfin=2}
T {2 fins: slave input clock} 1060 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=l57 lab=state}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=clk_n}
C {lab_pin.sym} 1020 430 0 1 {name=l59 lab=slave_foot}
C {lab_pin.sym} 1020 400 0 1 {name=l60 lab=vss}
C {nfet.sym} 1000 600 0 0 {name=Nn8 model=nmos_lvt l=20n nfin=2}
T {2 fins: slave input, follows the master within the low phase} 1060 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=l61 lab=slave_foot}
C {lab_pin.sym} 980 600 0 0 {name=l62 lab=master_n}
C {lab_pin.sym} 1020 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l64 lab=vss}
C {pfet.sym} 1000 800 0 0 {name=Np9 model=pmos_lvt l=20n nfin=2}
T {2 fins: slave inverter} 1060 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 1 {name=l65 lab=state_n}
C {lab_pin.sym} 980 800 0 0 {name=l66 lab=state}
C {lab_pin.sym} 1020 830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l68 lab=vdd}
C {nfet.sym} 1000 1000 0 0 {name=Nn9 model=nmos_lvt l=20n nfin=2}
T {2 fins: slave inverter} 1060 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 970 0 1 {name=l69 lab=state_n}
C {lab_pin.sym} 980 1000 0 0 {name=l70 lab=state}
C {lab_pin.sym} 1020 1030 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l72 lab=vss}
C {pfet.sym} 1000 1200 0 0 {name=Np10 model=pmos_lvt l=20n nfin=3}
T {3 fins: slave keeper, as the master} 1060 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 1 {name=l73 lab=slave_hold_up}
C {lab_pin.sym} 980 1200 0 0 {name=l74 lab=state_n}
C {lab_pin.sym} 1020 1230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l76 lab=vdd}
C {pfet.sym} 1000 1400 0 0 {name=Np11 model=pmos_lvt l=20n nfin=3}
T {3 fins: keeper on while clk is high} 1060 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1370 0 1 {name=l77 lab=state}
C {lab_pin.sym} 980 1400 0 0 {name=l78 lab=clk_n}
C {lab_pin.sym} 1020 1430 0 1 {name=l79 lab=slave_hold_up}
C {lab_pin.sym} 1020 1400 0 1 {name=l80 lab=vdd}
C {nfet.sym} 1000 1600 0 0 {name=Nn10 model=nmos_lvt l=20n nfin=3}
T {3 fins: keeper on while clk is high} 1060 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1570 0 1 {name=l81 lab=state}
C {lab_pin.sym} 980 1600 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 1020 1630 0 1 {name=l83 lab=slave_hold_foot}
C {lab_pin.sym} 1020 1600 0 1 {name=l84 lab=vss}
C {nfet.sym} 1000 1800 0 0 {name=Nn11 model=nmos_lvt l=20n nfin=3}
T {3 fins: slave keeper, as the master} 1060 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1770 0 1 {name=l85 lab=slave_hold_foot}
C {lab_pin.sym} 980 1800 0 0 {name=l86 lab=state_n}
C {lab_pin.sym} 1020 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l88 lab=vss}
T {AND WITH CLK} 1480 -100 0 0 0.3 0.3 {}
C {pfet.sym} 1500 0 0 0 {name=Np12 model=pmos_lvt l=20n nfin=4}
T {4 fins: drives the 20-fin NAND input} 1560 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l89 lab=gate_enable}
C {lab_pin.sym} 1480 0 0 0 {name=l90 lab=state_n}
C {lab_pin.sym} 1520 30 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1500 200 0 0 {name=Nn12 model=nmos_lvt l=20n nfin=3}
T {3 fins: drives the 20-fin NAND input} 1560 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 170 0 1 {name=l93 lab=gate_enable}
C {lab_pin.sym} 1480 200 0 0 {name=l94 lab=state_n}
C {lab_pin.sym} 1520 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l96 lab=vss}
C {pfet.sym} 1500 400 0 0 {name=Np13 model=pmos_lvt l=20n nfin=8}
T {8 fins: NAND pull-up, drives the 54-fin output stage} 1560 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 1 {name=l97 lab=gated_n}
C {lab_pin.sym} 1480 400 0 0 {name=l98 lab=gate_enable}
C {lab_pin.sym} 1520 430 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l100 lab=vdd}
C {pfet.sym} 1500 600 0 0 {name=Np14 model=pmos_lvt l=20n nfin=8}
T {8 fins: NAND pull-up, drives the 54-fin output stage} 1560 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l101 lab=gated_n}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 1520 630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l104 lab=vdd}
C {nfet.sym} 1500 800 0 0 {name=Nn13 model=nmos_lvt l=20n nfin=12}
T {12 fins: stack of two, clk on top for the short path} 1560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 770 0 1 {name=l105 lab=gated_n}
C {lab_pin.sym} 1480 800 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 1520 830 0 1 {name=l107 lab=and_foot}
C {lab_pin.sym} 1520 800 0 1 {name=l108 lab=vss}
C {nfet.sym} 1500 1000 0 0 {name=Nn14 model=nmos_lvt l=20n nfin=12}
T {12 fins: stack of two, clk on top for the short path} 1560 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 970 0 1 {name=l109 lab=and_foot}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 lab=gate_enable}
C {lab_pin.sym} 1520 1030 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 lab=vss}
C {pfet.sym} 1500 1200 0 0 {name=Np15 model=pmos_lvt l=20n nfin=32}
T {32 fins: 23 fF of clock root at ss in 18 ps, 20 to 80%} 1560 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 1 {name=l113 lab=clk_out}
C {lab_pin.sym} 1480 1200 0 0 {name=l114 lab=gated_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1520 1200 0 1 {name=l116 lab=vdd}
C {nfet.sym} 1500 1400 0 0 {name=Nn15 model=nmos_lvt l=20n nfin=22}
T {22 fins: 23 fF of clock root at ss in 18 ps, 20 to 80%} 1560 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1370 0 1 {name=l117 lab=clk_out}
C {lab_pin.sym} 1480 1400 0 0 {name=l118 lab=gated_n}
C {lab_pin.sym} 1520 1430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l120 lab=vss}
T {LOCAL WIRE LOADS} 1980 -100 0 0 0.3 0.3 {}
C {capa.sym} 2000 0 0 0 {name=C1 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 -30 0 0 {name=l121 lab=clk_n}
C {lab_pin.sym} 2000 30 0 0 {name=l122 lab=vss}
C {capa.sym} 2000 120 0 0 {name=C2 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 90 0 0 {name=l123 lab=master_up}
C {lab_pin.sym} 2000 150 0 0 {name=l124 lab=vss}
C {capa.sym} 2000 240 0 0 {name=C3 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 210 0 0 {name=l125 lab=master_foot}
C {lab_pin.sym} 2000 270 0 0 {name=l126 lab=vss}
C {capa.sym} 2000 360 0 0 {name=C4 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 330 0 0 {name=l127 lab=master_n}
C {lab_pin.sym} 2000 390 0 0 {name=l128 lab=vss}
C {capa.sym} 2000 480 0 0 {name=C5 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 450 0 0 {name=l129 lab=master}
C {lab_pin.sym} 2000 510 0 0 {name=l130 lab=vss}
C {capa.sym} 2000 600 0 0 {name=C6 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 570 0 0 {name=l131 lab=master_hold_up}
C {lab_pin.sym} 2000 630 0 0 {name=l132 lab=vss}
C {capa.sym} 2000 720 0 0 {name=C7 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 690 0 0 {name=l133 lab=master_hold_foot}
C {lab_pin.sym} 2000 750 0 0 {name=l134 lab=vss}
C {capa.sym} 2000 840 0 0 {name=C8 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 810 0 0 {name=l135 lab=slave_up}
C {lab_pin.sym} 2000 870 0 0 {name=l136 lab=vss}
C {capa.sym} 2000 960 0 0 {name=C9 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 930 0 0 {name=l137 lab=slave_foot}
C {lab_pin.sym} 2000 990 0 0 {name=l138 lab=vss}
C {capa.sym} 2000 1080 0 0 {name=C10 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1050 0 0 {name=l139 lab=state}
C {lab_pin.sym} 2000 1110 0 0 {name=l140 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=C11 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1170 0 0 {name=l141 lab=state_n}
C {lab_pin.sym} 2000 1230 0 0 {name=l142 lab=vss}
C {capa.sym} 2000 1320 0 0 {name=C12 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1290 0 0 {name=l143 lab=slave_hold_up}
C {lab_pin.sym} 2000 1350 0 0 {name=l144 lab=vss}
C {capa.sym} 2000 1440 0 0 {name=C13 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1410 0 0 {name=l145 lab=slave_hold_foot}
C {lab_pin.sym} 2000 1470 0 0 {name=l146 lab=vss}
C {capa.sym} 2000 1560 0 0 {name=C14 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1530 0 0 {name=l147 lab=gate_enable}
C {lab_pin.sym} 2000 1590 0 0 {name=l148 lab=vss}
C {capa.sym} 2000 1680 0 0 {name=C15 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1650 0 0 {name=l149 lab=gated_n}
C {lab_pin.sym} 2000 1710 0 0 {name=l150 lab=vss}
C {capa.sym} 2000 1800 0 0 {name=C16 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 1770 0 0 {name=l151 lab=and_foot}
C {lab_pin.sym} 2000 1830 0 0 {name=l152 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=enable}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=enable_n}
C {opin.sym} -400 -340 0 0 {name=p4 lab=clk_out}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
