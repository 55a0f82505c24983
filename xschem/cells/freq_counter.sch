v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {DFFHQNx1.sym} 0 0 0 0 {name=Xsync1}
T {x1: first synchroniser flop} 60 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=count_gate}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=sync_n}
C {DFFHQNx1.sym} 0 200 0 0 {name=Xsync2}
T {x1: second synchroniser flop} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -40 220 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -40 240 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -40 260 0 0 {name=l9 lab=sync_n}
C {lab_pin.sym} -40 280 0 0 {name=l10 lab=enable}
C {ICGx1.sym} 0 400 0 0 {name=Xgate}
T {x1: latch-based gate, no runt clock} 60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -40 420 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -40 440 0 0 {name=l13 lab=enable}
C {lab_pin.sym} -40 460 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -40 480 0 0 {name=l15 lab=clk}
C {lab_pin.sym} -40 500 0 0 {name=l16 lab=gated}
C {DFFHQNx1.sym} 0 600 0 0 {name=Xbit0}
T {x1: toggles at 3.3 GHz at ff} 60 550 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 600 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -40 620 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -40 640 0 0 {name=l19 lab=gated}
C {lab_pin.sym} -40 660 0 0 {name=l20 lab=ripple_0}
C {lab_pin.sym} -40 680 0 0 {name=l21 lab=ripple_0}
C {INVx1.sym} 0 800 0 0 {name=Xread0}
T {x1: true count to the logic, 1 fF} 60 750 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 800 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -40 820 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -40 840 0 0 {name=l24 lab=ripple_0}
C {lab_pin.sym} -40 860 0 0 {name=l25 lab=freq_count_0}
C {DFFHQNx1.sym} 0 1000 0 0 {name=Xbit1}
T {x1: ripple stage} 60 950 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1000 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -40 1020 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -40 1040 0 0 {name=l28 lab=ripple_0}
C {lab_pin.sym} -40 1060 0 0 {name=l29 lab=ripple_1}
C {lab_pin.sym} -40 1080 0 0 {name=l30 lab=ripple_1}
C {INVx1.sym} 0 1200 0 0 {name=Xread1}
T {x1: true count to the logic, 1 fF} 60 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -40 1220 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -40 1240 0 0 {name=l33 lab=ripple_1}
C {lab_pin.sym} -40 1260 0 0 {name=l34 lab=freq_count_1}
C {DFFHQNx1.sym} 0 1400 0 0 {name=Xbit2}
T {x1: ripple stage} 60 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1400 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -40 1420 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -40 1440 0 0 {name=l37 lab=ripple_1}
C {lab_pin.sym} -40 1460 0 0 {name=l38 lab=ripple_2}
C {lab_pin.sym} -40 1480 0 0 {name=l39 lab=ripple_2}
C {INVx1.sym} 400 0 0 0 {name=Xread2}
T {x1: true count to the logic, 1 fF} 460 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 0 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 360 20 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 360 40 0 0 {name=l42 lab=ripple_2}
C {lab_pin.sym} 360 60 0 0 {name=l43 lab=freq_count_2}
C {DFFHQNx1.sym} 400 200 0 0 {name=Xbit3}
T {x1: ripple stage} 460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 200 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 360 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 360 240 0 0 {name=l46 lab=ripple_2}
C {lab_pin.sym} 360 260 0 0 {name=l47 lab=ripple_3}
C {lab_pin.sym} 360 280 0 0 {name=l48 lab=ripple_3}
C {INVx1.sym} 400 400 0 0 {name=Xread3}
T {x1: true count to the logic, 1 fF} 460 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 400 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 360 420 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l51 lab=ripple_3}
C {lab_pin.sym} 360 460 0 0 {name=l52 lab=freq_count_3}
C {DFFHQNx1.sym} 400 600 0 0 {name=Xbit4}
T {x1: ripple stage} 460 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 600 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 360 620 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 360 640 0 0 {name=l55 lab=ripple_3}
C {lab_pin.sym} 360 660 0 0 {name=l56 lab=ripple_4}
C {lab_pin.sym} 360 680 0 0 {name=l57 lab=ripple_4}
C {INVx1.sym} 400 800 0 0 {name=Xread4}
T {x1: true count to the logic, 1 fF} 460 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 800 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 360 820 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 360 840 0 0 {name=l60 lab=ripple_4}
C {lab_pin.sym} 360 860 0 0 {name=l61 lab=freq_count_4}
C {DFFHQNx1.sym} 400 1000 0 0 {name=Xbit5}
T {x1: ripple stage} 460 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1000 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 360 1020 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 360 1040 0 0 {name=l64 lab=ripple_4}
C {lab_pin.sym} 360 1060 0 0 {name=l65 lab=ripple_5}
C {lab_pin.sym} 360 1080 0 0 {name=l66 lab=ripple_5}
C {INVx1.sym} 400 1200 0 0 {name=Xread5}
T {x1: true count to the logic, 1 fF} 460 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1200 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 360 1220 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 360 1240 0 0 {name=l69 lab=ripple_5}
C {lab_pin.sym} 360 1260 0 0 {name=l70 lab=freq_count_5}
C {DFFHQNx1.sym} 400 1400 0 0 {name=Xbit6}
T {x1: ripple stage} 460 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 360 1420 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 360 1440 0 0 {name=l73 lab=ripple_5}
C {lab_pin.sym} 360 1460 0 0 {name=l74 lab=ripple_6}
C {lab_pin.sym} 360 1480 0 0 {name=l75 lab=ripple_6}
C {INVx1.sym} 800 0 0 0 {name=Xread6}
T {x1: true count to the logic, 1 fF} 860 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 0 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 760 20 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 760 40 0 0 {name=l78 lab=ripple_6}
C {lab_pin.sym} 760 60 0 0 {name=l79 lab=freq_count_6}
C {DFFHQNx1.sym} 800 200 0 0 {name=Xbit7}
T {x1: ripple stage} 860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 200 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 760 240 0 0 {name=l82 lab=ripple_6}
C {lab_pin.sym} 760 260 0 0 {name=l83 lab=ripple_7}
C {lab_pin.sym} 760 280 0 0 {name=l84 lab=ripple_7}
C {INVx1.sym} 800 400 0 0 {name=Xread7}
T {x1: true count to the logic, 1 fF} 860 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 400 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 760 420 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l87 lab=ripple_7}
C {lab_pin.sym} 760 460 0 0 {name=l88 lab=freq_count_7}
C {DFFHQNx1.sym} 800 600 0 0 {name=Xbit8}
T {x1: ripple stage} 860 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 600 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 760 620 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 760 640 0 0 {name=l91 lab=ripple_7}
C {lab_pin.sym} 760 660 0 0 {name=l92 lab=ripple_8}
C {lab_pin.sym} 760 680 0 0 {name=l93 lab=ripple_8}
C {INVx1.sym} 800 800 0 0 {name=Xread8}
T {x1: true count to the logic, 1 fF} 860 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 800 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 760 820 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 760 840 0 0 {name=l96 lab=ripple_8}
C {lab_pin.sym} 760 860 0 0 {name=l97 lab=freq_count_8}
C {DFFHQNx1.sym} 800 1000 0 0 {name=Xbit9}
T {x1: ripple stage} 860 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1000 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 760 1020 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 760 1040 0 0 {name=l100 lab=ripple_8}
C {lab_pin.sym} 760 1060 0 0 {name=l101 lab=ripple_9}
C {lab_pin.sym} 760 1080 0 0 {name=l102 lab=ripple_9}
C {INVx1.sym} 800 1200 0 0 {name=Xread9}
T {x1: true count to the logic, 1 fF} 860 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 1200 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 760 1220 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 760 1240 0 0 {name=l105 lab=ripple_9}
C {lab_pin.sym} 760 1260 0 0 {name=l106 lab=freq_count_9}
C {capa.sym} 1200 0 0 0 {name=C1 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l107 lab=clk}
C {lab_pin.sym} 1200 30 0 0 {name=l108 lab=vss}
C {capa.sym} 1200 120 0 0 {name=C2 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 90 0 0 {name=l109 lab=count_gate}
C {lab_pin.sym} 1200 150 0 0 {name=l110 lab=vss}
C {capa.sym} 1200 240 0 0 {name=C3 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 210 0 0 {name=l111 lab=enable}
C {lab_pin.sym} 1200 270 0 0 {name=l112 lab=vss}
C {capa.sym} 1200 360 0 0 {name=C4 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 330 0 0 {name=l113 lab=freq_count_0}
C {lab_pin.sym} 1200 390 0 0 {name=l114 lab=vss}
C {capa.sym} 1200 480 0 0 {name=C5 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 450 0 0 {name=l115 lab=freq_count_1}
C {lab_pin.sym} 1200 510 0 0 {name=l116 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C6 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l117 lab=freq_count_2}
C {lab_pin.sym} 1200 630 0 0 {name=l118 lab=vss}
C {capa.sym} 1200 720 0 0 {name=C7 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 690 0 0 {name=l119 lab=freq_count_3}
C {lab_pin.sym} 1200 750 0 0 {name=l120 lab=vss}
C {capa.sym} 1200 840 0 0 {name=C8 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 810 0 0 {name=l121 lab=freq_count_4}
C {lab_pin.sym} 1200 870 0 0 {name=l122 lab=vss}
C {capa.sym} 1200 960 0 0 {name=C9 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 930 0 0 {name=l123 lab=freq_count_5}
C {lab_pin.sym} 1200 990 0 0 {name=l124 lab=vss}
C {capa.sym} 1200 1080 0 0 {name=C10 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1050 0 0 {name=l125 lab=freq_count_6}
C {lab_pin.sym} 1200 1110 0 0 {name=l126 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=C11 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l127 lab=freq_count_7}
C {lab_pin.sym} 1200 1230 0 0 {name=l128 lab=vss}
C {capa.sym} 1200 1320 0 0 {name=C12 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1290 0 0 {name=l129 lab=freq_count_8}
C {lab_pin.sym} 1200 1350 0 0 {name=l130 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C13 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l131 lab=freq_count_9}
C {lab_pin.sym} 1600 30 0 0 {name=l132 lab=vss}
C {capa.sym} 1600 120 0 0 {name=C14 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 90 0 0 {name=l133 lab=gated}
C {lab_pin.sym} 1600 150 0 0 {name=l134 lab=vss}
C {capa.sym} 1600 240 0 0 {name=C15 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 210 0 0 {name=l135 lab=ripple_0}
C {lab_pin.sym} 1600 270 0 0 {name=l136 lab=vss}
C {capa.sym} 1600 360 0 0 {name=C16 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 330 0 0 {name=l137 lab=ripple_1}
C {lab_pin.sym} 1600 390 0 0 {name=l138 lab=vss}
C {capa.sym} 1600 480 0 0 {name=C17 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 450 0 0 {name=l139 lab=ripple_2}
C {lab_pin.sym} 1600 510 0 0 {name=l140 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C18 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 570 0 0 {name=l141 lab=ripple_3}
C {lab_pin.sym} 1600 630 0 0 {name=l142 lab=vss}
C {capa.sym} 1600 720 0 0 {name=C19 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 690 0 0 {name=l143 lab=ripple_4}
C {lab_pin.sym} 1600 750 0 0 {name=l144 lab=vss}
C {capa.sym} 1600 840 0 0 {name=C20 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 810 0 0 {name=l145 lab=ripple_5}
C {lab_pin.sym} 1600 870 0 0 {name=l146 lab=vss}
C {capa.sym} 1600 960 0 0 {name=C21 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 930 0 0 {name=l147 lab=ripple_6}
C {lab_pin.sym} 1600 990 0 0 {name=l148 lab=vss}
C {capa.sym} 1600 1080 0 0 {name=C22 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1050 0 0 {name=l149 lab=ripple_7}
C {lab_pin.sym} 1600 1110 0 0 {name=l150 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=C23 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l151 lab=ripple_8}
C {lab_pin.sym} 1600 1230 0 0 {name=l152 lab=vss}
C {capa.sym} 1600 1320 0 0 {name=C24 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1290 0 0 {name=l153 lab=ripple_9}
C {lab_pin.sym} 1600 1350 0 0 {name=l154 lab=vss}
C {capa.sym} 2000 0 0 0 {name=C25 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 -30 0 0 {name=l155 lab=sync_n}
C {lab_pin.sym} 2000 30 0 0 {name=l156 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=count_gate}
C {opin.sym} -400 -360 0 0 {name=p3 lab=freq_count_0}
C {opin.sym} -400 -340 0 0 {name=p4 lab=freq_count_1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=freq_count_2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=freq_count_3}
C {opin.sym} -400 -280 0 0 {name=p7 lab=freq_count_4}
C {opin.sym} -400 -260 0 0 {name=p8 lab=freq_count_5}
C {opin.sym} -400 -240 0 0 {name=p9 lab=freq_count_6}
C {opin.sym} -400 -220 0 0 {name=p10 lab=freq_count_7}
C {opin.sym} -400 -200 0 0 {name=p11 lab=freq_count_8}
C {opin.sym} -400 -180 0 0 {name=p12 lab=freq_count_9}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
