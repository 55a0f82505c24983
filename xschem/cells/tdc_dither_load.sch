v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=ctl}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
T {1 fin: light load on the retimed dither line, which drives up to four units} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ctl_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ctl}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=1}
T {1 fin: light load on the retimed dither line, which drives up to four units} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=ctl_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ctl}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Nswitch model=pmos_lvt l=20n nfin=2}
T {2 fins: holds the plate at vdd through the edge; its resistance is part of the step, and a third fin adds about the same at every corner} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=plate}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ctl_n}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nbias model=nmos_lvt l=20n nfin=1}
T {1 fin: holds the off plate at vss through Rbias, so the switch never conducts on either swing} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=bias}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ctl_n}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {res.sym} 400 400 0 0 {name=Rbias value="\{200k*res_scale\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l17 lab=plate}
C {lab_pin.sym} 400 430 0 0 {name=l18 lab=bias}
T {200k: the off plate settles well within the 1.9 ns before the next sample and follows a 10 ps edge, so the off load is its small series capacitance} 440 390 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cload m=1 value="\{0.403f*cap_scale\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=node}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=plate}
T {0.403 fF: metal share of the load; it grows against the cell at ss (cap_scale) and shrinks at ff, so with 5 gate fins the step is an eighth of the rising cell at tt, ss and ff} 440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 200 0 0 {name=Ncap model=pmos_lvt l=20n nfin=5}
T {5 fins: gate share of the load, inverted only with the plate at vdd; it gains on the cell at ff and loses at ss, the metal share the other way} 460 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=plate}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=node}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=plate}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
C {capa.sym} 800 0 0 0 {name=Cctl_n m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=ctl_n}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=vss}
C {capa.sym} 800 120 0 0 {name=Cplate m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 90 0 0 {name=l27 lab=plate}
C {lab_pin.sym} 800 150 0 0 {name=l28 lab=vss}
C {capa.sym} 800 240 0 0 {name=Cbias m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 800 210 0 0 {name=l29 lab=bias}
C {lab_pin.sym} 800 270 0 0 {name=l30 lab=vss}
