v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
T {2 fins: local clock inverse, short skew} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
T {1 fin: local clock inverse, short skew} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {nfet.sym} 0 400 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=1}
T {1 fin: master pass gate} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=master}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=d}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
C {pfet.sym} 0 600 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
T {1 fin: master pass gate} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=master}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=clk_n}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=d}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=Np3 model=pmos_lvt l=20n nfin=2}
T {2 fins: master inverter, resolves the decision} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=master_n}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=master}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=1}
T {1 fin: master inverter, resolves the decision} 60 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=master_n}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=master}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=Np4 model=pmos_lvt l=20n nfin=1}
T {1 fin: master keeper inverter} 60 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=master_feedback}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=master_n}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
C {pfet.sym} 0 1400 0 0 {name=Np5 model=pmos_lvt l=20n nfin=1}
T {1 fin: master feedback pass gate} 60 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=master}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=master_feedback}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=1}
T {1 fin: master feedback pass gate} 460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=master}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=clk_n}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=master_feedback}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
C {nfet.sym} 400 200 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=1}
T {1 fin: master keeper inverter} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=master_feedback}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=master_n}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vss}
C {nfet.sym} 400 400 0 0 {name=Nn6 model=nmos_lvt l=20n nfin=1}
T {1 fin: slave pass gate} 460 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=slave}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=clk_n}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=master_n}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=vss}
C {pfet.sym} 400 600 0 0 {name=Np6 model=pmos_lvt l=20n nfin=1}
T {1 fin: slave pass gate} 460 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=slave}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=master_n}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=vdd}
C {pfet.sym} 400 800 0 0 {name=Np7 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives the 1 fF code line and logic pin} 460 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l49 lab=q}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=slave}
C {lab_pin.sym} 420 830 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l52 lab=vdd}
C {nfet.sym} 400 1000 0 0 {name=Nn7 model=nmos_lvt l=20n nfin=1}
T {1 fin: output inverter} 460 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 1 {name=l53 lab=q}
C {lab_pin.sym} 380 1000 0 0 {name=l54 lab=slave}
C {lab_pin.sym} 420 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l56 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=Np8 model=pmos_lvt l=20n nfin=1}
T {1 fin: slave keeper inverter} 460 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l57 lab=slave_feedback}
C {lab_pin.sym} 380 1200 0 0 {name=l58 lab=q}
C {lab_pin.sym} 420 1230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l60 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=Np9 model=pmos_lvt l=20n nfin=1}
T {1 fin: slave feedback pass gate} 460 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1370 0 1 {name=l61 lab=slave}
C {lab_pin.sym} 380 1400 0 0 {name=l62 lab=clk_n}
C {lab_pin.sym} 420 1430 0 1 {name=l63 lab=slave_feedback}
C {lab_pin.sym} 420 1400 0 1 {name=l64 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=Nn8 model=nmos_lvt l=20n nfin=1}
T {1 fin: slave feedback pass gate} 860 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l65 lab=slave}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 820 30 0 1 {name=l67 lab=slave_feedback}
C {lab_pin.sym} 820 0 0 1 {name=l68 lab=vss}
C {nfet.sym} 800 200 0 0 {name=Nn9 model=nmos_lvt l=20n nfin=1}
T {1 fin: slave keeper inverter} 860 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l69 lab=slave_feedback}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=q}
C {lab_pin.sym} 820 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l72 lab=vss}
C {capa.sym} 1200 0 0 0 {name=C1 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 -30 0 0 {name=l73 lab=clk_n}
C {lab_pin.sym} 1200 30 0 0 {name=l74 lab=vss}
C {capa.sym} 1200 120 0 0 {name=C2 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 90 0 0 {name=l75 lab=master}
C {lab_pin.sym} 1200 150 0 0 {name=l76 lab=vss}
C {capa.sym} 1200 240 0 0 {name=C3 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 210 0 0 {name=l77 lab=master_feedback}
C {lab_pin.sym} 1200 270 0 0 {name=l78 lab=vss}
C {capa.sym} 1200 480 0 0 {name=C4 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 450 0 0 {name=l81 lab=master_n}
C {lab_pin.sym} 1200 510 0 0 {name=l82 lab=vss}
C {capa.sym} 1200 600 0 0 {name=C5 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 570 0 0 {name=l83 lab=slave}
C {lab_pin.sym} 1200 630 0 0 {name=l84 lab=vss}
C {capa.sym} 1200 720 0 0 {name=C6 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 1200 690 0 0 {name=l85 lab=slave_feedback}
C {lab_pin.sym} 1200 750 0 0 {name=l86 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vss}
