v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
T {1 fin: weakest stage, so 6 fF gives about 110 ps at ss with few devices} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=slow_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
T {1 fin: as the pull-up, so the chain passes both edges alike} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=slow_1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
T {1 fin: second slow stage, about 110 ps at ss on its 6 fF} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=slow_2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=slow_1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=1}
T {1 fin: as the pull-up} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=slow_2}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=slow_1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {pfet.sym} 0 800 0 0 {name=Np3 model=pmos_lvt l=20n nfin=2}
T {2 fins: squares the slow edge before the ref_buffer that drives the 16 retime clocks} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=slow_2}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=2}
T {2 fins: as the pull-up} 60 1010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=slow_2}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
C {capa.sym} 400 0 0 0 {name=Cslow_1 m=1 value="\{6f*cap_scale\}"}
T {6 fF of metal: sets the delay of the first stage} 440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=l25 lab=slow_1}
C {lab_pin.sym} 400 30 0 0 {name=l26 lab=vss}
C {capa.sym} 400 200 0 0 {name=Cslow_2 m=1 value="\{6f*cap_scale\}"}
T {6 fF of metal: sets the delay of the second stage} 440 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 170 0 0 {name=l27 lab=slow_2}
C {lab_pin.sym} 400 230 0 0 {name=l28 lab=vss}
C {capa.sym} 800 0 0 0 {name=Cwire_1 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=slow_1}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=vss}
C {capa.sym} 800 200 0 0 {name=Cwire_2 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=slow_2}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
