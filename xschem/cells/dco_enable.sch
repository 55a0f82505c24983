v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=enable_n}
C {opin.sym} -400 -180 0 0 {name=p2 lab=header_gate}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ring}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=3}
T {3 fins: light load on the logic output} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enable}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=enable}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=enable_n}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Np2 model=pmos_lvt l=20n nfin=12}
T {12 fins: the header of stage 0, 3240 fins at 40n, and the hold} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=header_gate}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=12}
T {12 fins: holds the header gate at vss against the rail's ripple while the ring runs} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=header_gate}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=enable}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {nfet.sym} 0 800 0 0 {name=Nhold model=nmos_lvt l=20n nfin=4}
T {4 fins: holds ring_out, and with it the clock, low against the leakage of the off header} 60 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=ring}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=header_gate}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
C {capa.sym} 600 40 0 0 {name=Cenable m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 600 10 0 0 {name=l21 lab=enable}
C {lab_pin.sym} 600 70 0 0 {name=l22 lab=vss}
T {local net} 640 30 0 0 0.2 0.2 {}
