v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {DFFHQNx1.sym} 0 0 0 0 {name=Xcount0}
T {x1: kit flop, holds 2.5 GHz at ss} 60 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=next_0}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=count_0}
C {DFFHQNx1.sym} 0 200 0 0 {name=Xcount1}
T {x1: kit flop, holds 2.5 GHz at ss} 60 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -40 220 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -40 240 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -40 260 0 0 {name=l9 lab=next_1}
C {lab_pin.sym} -40 280 0 0 {name=l10 lab=count_1}
C {DFFHQNx1.sym} 0 400 0 0 {name=Xcount2}
T {x1: kit flop, holds 2.5 GHz at ss} 60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -40 420 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -40 440 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -40 460 0 0 {name=l14 lab=next_2}
C {lab_pin.sym} -40 480 0 0 {name=l15 lab=count_2}
C {DFFHQNx1.sym} 0 600 0 0 {name=Xodd}
T {x1: kit flop, holds 2.5 GHz at ss} 60 550 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 600 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -40 620 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -40 640 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -40 660 0 0 {name=l19 lab=next_odd}
C {lab_pin.sym} -40 680 0 0 {name=l20 lab=odd}
C {DFFHQNx1.sym} 0 800 0 0 {name=Xstate}
T {x1: retiming flop, div comes from here} 60 750 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 800 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -40 820 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -40 840 0 0 {name=l23 lab=clk}
C {lab_pin.sym} -40 860 0 0 {name=l24 lab=next_state}
C {lab_pin.sym} -40 880 0 0 {name=l25 lab=state}
C {INVx1.sym} 0 1000 0 0 {name=Xinvert0}
T {x1: decrement of bit 0} 60 950 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1000 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -40 1020 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -40 1040 0 0 {name=l28 lab=count_0}
C {lab_pin.sym} -40 1060 0 0 {name=l29 lab=count_n0}
C {XNOR2xp5.sym} 0 1200 0 0 {name=Xdecrement1}
T {xp5: decrement of bit 1} 60 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -40 1220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -40 1240 0 0 {name=l32 lab=count_1}
C {lab_pin.sym} -40 1260 0 0 {name=l33 lab=count_0}
C {lab_pin.sym} -40 1280 0 0 {name=l34 lab=decrement_1}
C {NOR2xp33.sym} 0 1400 0 0 {name=Xborrow}
T {xp33: borrow into bit 2} 60 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 1400 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -40 1420 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -40 1440 0 0 {name=l37 lab=count_1}
C {lab_pin.sym} -40 1460 0 0 {name=l38 lab=count_0}
C {lab_pin.sym} -40 1480 0 0 {name=l39 lab=borrow}
C {XOR2xp5.sym} 400 0 0 0 {name=Xdecrement2}
T {xp5: decrement of bit 2} 460 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 0 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 360 20 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 360 40 0 0 {name=l42 lab=count_2}
C {lab_pin.sym} 360 60 0 0 {name=l43 lab=borrow}
C {lab_pin.sym} 360 80 0 0 {name=l44 lab=decrement_2}
C {AOI22xp5.sym} 400 200 0 0 {name=Xnext0}
T {xp5: mux of load and decrement} 460 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 200 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 360 220 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 360 240 0 0 {name=l47 lab=terminal}
C {lab_pin.sym} 360 260 0 0 {name=l48 lab=m_1}
C {lab_pin.sym} 360 280 0 0 {name=l49 lab=count_n0}
C {lab_pin.sym} 360 300 0 0 {name=l50 lab=terminal_n}
C {lab_pin.sym} 360 320 0 0 {name=l51 lab=next_0}
C {AOI22xp5.sym} 400 400 0 0 {name=Xnext1}
T {xp5: mux of load and decrement} 460 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 400 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 360 420 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 360 440 0 0 {name=l54 lab=terminal}
C {lab_pin.sym} 360 460 0 0 {name=l55 lab=m_2}
C {lab_pin.sym} 360 480 0 0 {name=l56 lab=decrement_1}
C {lab_pin.sym} 360 500 0 0 {name=l57 lab=terminal_n}
C {lab_pin.sym} 360 520 0 0 {name=l58 lab=next_1}
C {AOI22xp5.sym} 400 600 0 0 {name=Xnext2}
T {xp5: mux of load and decrement} 460 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 600 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 360 620 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 360 640 0 0 {name=l61 lab=terminal}
C {lab_pin.sym} 360 660 0 0 {name=l62 lab=m_3}
C {lab_pin.sym} 360 680 0 0 {name=l63 lab=decrement_2}
C {lab_pin.sym} 360 700 0 0 {name=l64 lab=terminal_n}
C {lab_pin.sym} 360 720 0 0 {name=l65 lab=next_2}
C {AOI22xp5.sym} 400 800 0 0 {name=Xnextodd}
T {xp5: mux of load and decrement} 460 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 800 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 360 820 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 360 840 0 0 {name=l68 lab=terminal}
C {lab_pin.sym} 360 860 0 0 {name=l69 lab=m_0}
C {lab_pin.sym} 360 880 0 0 {name=l70 lab=odd}
C {lab_pin.sym} 360 900 0 0 {name=l71 lab=terminal_n}
C {lab_pin.sym} 360 920 0 0 {name=l72 lab=next_odd}
C {INVx1.sym} 400 1000 0 0 {name=Xinvertodd}
T {x1: inverse of the stored m_0} 460 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1000 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 360 1020 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 360 1040 0 0 {name=l75 lab=odd}
C {lab_pin.sym} 360 1060 0 0 {name=l76 lab=odd_n}
C {NOR2xp33.sym} 400 1200 0 0 {name=Xextend}
T {xp33: odd M adds a cycle to the low half} 460 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1200 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 360 1220 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 360 1240 0 0 {name=l79 lab=state}
C {lab_pin.sym} 360 1260 0 0 {name=l80 lab=odd_n}
C {lab_pin.sym} 360 1280 0 0 {name=l81 lab=extend}
C {XNOR2xp5.sym} 400 1400 0 0 {name=Xmatch}
T {xp5: count 1, or 0 when extended} 460 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1400 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 360 1420 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 360 1440 0 0 {name=l84 lab=count_0}
C {lab_pin.sym} 360 1460 0 0 {name=l85 lab=extend}
C {lab_pin.sym} 360 1480 0 0 {name=l86 lab=match_n}
C {NOR3xp33.sym} 800 0 0 0 {name=Xterminal}
T {xp33: terminal count} 860 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 0 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 760 20 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 760 40 0 0 {name=l89 lab=count_2}
C {lab_pin.sym} 760 60 0 0 {name=l90 lab=count_1}
C {lab_pin.sym} 760 80 0 0 {name=l91 lab=match_n}
C {lab_pin.sym} 760 100 0 0 {name=l92 lab=terminal}
C {INVx2.sym} 800 200 0 0 {name=Xterminaln}
T {x2: drives four mux inputs} 860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 200 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 760 240 0 0 {name=l95 lab=terminal}
C {lab_pin.sym} 760 260 0 0 {name=l96 lab=terminal_n}
C {XNOR2xp5.sym} 800 400 0 0 {name=Xtoggle}
T {xp5: div toggles at the terminal count} 860 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 400 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 760 420 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 760 440 0 0 {name=l99 lab=state}
C {lab_pin.sym} 760 460 0 0 {name=l100 lab=terminal}
C {lab_pin.sym} 760 480 0 0 {name=l101 lab=next_state}
C {BUFx2.sym} 800 600 0 0 {name=Xout}
T {x2: drives 1 fF of wire and the TDC input} 860 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 600 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 760 620 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 760 640 0 0 {name=l104 lab=state}
C {lab_pin.sym} 760 660 0 0 {name=l105 lab=div}
C {capa.sym} 1200 0 0 0 {name=C1 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l106 lab=borrow}
C {lab_pin.sym} 1200 30 0 0 {name=l107 lab=vss}
C {capa.sym} 1200 120 0 0 {name=C2 m=1 value="\{0.75f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 90 0 0 {name=l108 lab=clk}
C {lab_pin.sym} 1200 150 0 0 {name=l109 lab=vss}
C {capa.sym} 1200 240 0 0 {name=C3 m=1 value="\{0.75f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 210 0 0 {name=l110 lab=count_0}
C {lab_pin.sym} 1200 270 0 0 {name=l111 lab=vss}
C {capa.sym} 1200 360 0 0 {name=C4 m=1 value="\{0.60f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 330 0 0 {name=l112 lab=count_1}
C {lab_pin.sym} 1200 390 0 0 {name=l113 lab=vss}
C {capa.sym} 1200 480 0 0 {name=C5 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 450 0 0 {name=l114 lab=count_2}
C {lab_pin.sym} 1200 510 0 0 {name=l115 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C6 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l116 lab=count_n0}
C {lab_pin.sym} 1200 630 0 0 {name=l117 lab=vss}
C {capa.sym} 1200 720 0 0 {name=C7 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 690 0 0 {name=l118 lab=decrement_1}
C {lab_pin.sym} 1200 750 0 0 {name=l119 lab=vss}
C {capa.sym} 1200 840 0 0 {name=C8 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 810 0 0 {name=l120 lab=decrement_2}
C {lab_pin.sym} 1200 870 0 0 {name=l121 lab=vss}
C {capa.sym} 1200 960 0 0 {name=C9 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 930 0 0 {name=l122 lab=div}
C {lab_pin.sym} 1200 990 0 0 {name=l123 lab=vss}
C {capa.sym} 1200 1080 0 0 {name=C10 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1050 0 0 {name=l124 lab=extend}
C {lab_pin.sym} 1200 1110 0 0 {name=l125 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=C11 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1170 0 0 {name=l126 lab=m_0}
C {lab_pin.sym} 1200 1230 0 0 {name=l127 lab=vss}
C {capa.sym} 1200 1320 0 0 {name=C12 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 1290 0 0 {name=l128 lab=m_1}
C {lab_pin.sym} 1200 1350 0 0 {name=l129 lab=vss}
C {capa.sym} 1600 0 0 0 {name=C13 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=l130 lab=m_2}
C {lab_pin.sym} 1600 30 0 0 {name=l131 lab=vss}
C {capa.sym} 1600 120 0 0 {name=C14 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 90 0 0 {name=l132 lab=m_3}
C {lab_pin.sym} 1600 150 0 0 {name=l133 lab=vss}
C {capa.sym} 1600 240 0 0 {name=C15 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 210 0 0 {name=l134 lab=match_n}
C {lab_pin.sym} 1600 270 0 0 {name=l135 lab=vss}
C {capa.sym} 1600 360 0 0 {name=C16 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 330 0 0 {name=l136 lab=next_0}
C {lab_pin.sym} 1600 390 0 0 {name=l137 lab=vss}
C {capa.sym} 1600 480 0 0 {name=C17 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 450 0 0 {name=l138 lab=next_1}
C {lab_pin.sym} 1600 510 0 0 {name=l139 lab=vss}
C {capa.sym} 1600 600 0 0 {name=C18 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 570 0 0 {name=l140 lab=next_2}
C {lab_pin.sym} 1600 630 0 0 {name=l141 lab=vss}
C {capa.sym} 1600 720 0 0 {name=C19 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 690 0 0 {name=l142 lab=next_odd}
C {lab_pin.sym} 1600 750 0 0 {name=l143 lab=vss}
C {capa.sym} 1600 840 0 0 {name=C20 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 810 0 0 {name=l144 lab=next_state}
C {lab_pin.sym} 1600 870 0 0 {name=l145 lab=vss}
C {capa.sym} 1600 960 0 0 {name=C21 m=1 value="\{0.45f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 930 0 0 {name=l146 lab=odd}
C {lab_pin.sym} 1600 990 0 0 {name=l147 lab=vss}
C {capa.sym} 1600 1080 0 0 {name=C22 m=1 value="\{0.30f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1050 0 0 {name=l148 lab=odd_n}
C {lab_pin.sym} 1600 1110 0 0 {name=l149 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=C23 m=1 value="\{0.60f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1170 0 0 {name=l150 lab=state}
C {lab_pin.sym} 1600 1230 0 0 {name=l151 lab=vss}
C {capa.sym} 1600 1320 0 0 {name=C24 m=1 value="\{1.05f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1600 1290 0 0 {name=l152 lab=terminal}
C {lab_pin.sym} 1600 1350 0 0 {name=l153 lab=vss}
C {capa.sym} 2000 0 0 0 {name=C25 m=1 value="\{0.75f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 2000 -30 0 0 {name=l154 lab=terminal_n}
C {lab_pin.sym} 2000 30 0 0 {name=l155 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=m_0}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=m_1}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=m_2}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=m_3}
C {opin.sym} -400 -300 0 0 {name=p6 lab=div}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}
