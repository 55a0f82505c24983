v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
T {2 fins: stack with Np2, input stage pull-up} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=Np2 model=pmos_lvt l=20n nfin=2}
T {2 fins: clock pass device of stage 1} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=first}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
T {1 fin: stage 1 pull-down, no stack} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=first}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=toggle}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
C {pfet.sym} 0 600 0 0 {name=Np3 model=pmos_lvt l=20n nfin=2}
T {2 fins: precharge of stage 2 in half a cycle at ss} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=second}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=2}
T {2 fins: evaluate stack, sets the clock-to-q} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=second}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=first}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=foot2}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
C {nfet.sym} 0 1000 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=2}
T {2 fins: clocked foot, matches Nn2} 60 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=foot2}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
T {2 fins: output stage rise} 60 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=toggle}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=second}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdd}
C {nfet.sym} 0 1400 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=2}
T {2 fins: clocked output stack} 60 1410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=toggle}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=foot3}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vss}
C {nfet.sym} 400 0 0 0 {name=Nn5 model=nmos_lvt l=20n nfin=2}
T {2 fins: output stack, matches Nn4} 460 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=foot3}
C {lab_pin.sym} 380 0 0 0 {name=l34 lab=second}
C {lab_pin.sym} 420 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=vss}
C {pfet.sym} 400 200 0 0 {name=Np5 model=pmos_lvt l=20n nfin=2}
T {2 fins: light load on the dynamic node} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=buffer}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=toggle}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=Nn6 model=nmos_lvt l=20n nfin=1}
T {1 fin: light load on the dynamic node} 460 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=l41 lab=buffer}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=toggle}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l44 lab=vss}
C {pfet.sym} 400 600 0 0 {name=Np6 model=pmos_lvt l=20n nfin=4}
T {4 fins: drives 7 flop clocks, the ICG and 2.2 fF of wire} 460 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=q}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=buffer}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=Nn7 model=nmos_lvt l=20n nfin=3}
T {3 fins: drives 7 flop clocks, the ICG and 2.2 fF of wire} 460 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l49 lab=q}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=buffer}
C {lab_pin.sym} 420 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l52 lab=vss}
C {capa.sym} 800 0 0 0 {name=C1 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l53 lab=buffer}
C {lab_pin.sym} 800 30 0 0 {name=l54 lab=vss}
C {capa.sym} 800 120 0 0 {name=C2 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 90 0 0 {name=l55 lab=first}
C {lab_pin.sym} 800 150 0 0 {name=l56 lab=vss}
C {capa.sym} 800 240 0 0 {name=C3 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 210 0 0 {name=l57 lab=foot2}
C {lab_pin.sym} 800 270 0 0 {name=l58 lab=vss}
C {capa.sym} 800 360 0 0 {name=C4 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 330 0 0 {name=l59 lab=foot3}
C {lab_pin.sym} 800 390 0 0 {name=l60 lab=vss}
C {capa.sym} 800 480 0 0 {name=C5 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 450 0 0 {name=l61 lab=second}
C {lab_pin.sym} 800 510 0 0 {name=l62 lab=vss}
C {capa.sym} 800 600 0 0 {name=C6 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 570 0 0 {name=l63 lab=stack1}
C {lab_pin.sym} 800 630 0 0 {name=l64 lab=vss}
C {capa.sym} 800 720 0 0 {name=C7 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 690 0 0 {name=l65 lab=toggle}
C {lab_pin.sym} 800 750 0 0 {name=l66 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -380 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
