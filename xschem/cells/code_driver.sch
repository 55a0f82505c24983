v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -180 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np1_first model=pmos_lvt l=20n nfin=3}
T {3 fins as INVx1: light load on the logic output} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1_first model=nmos_lvt l=20n nfin=3}
T {3 fins as INVx1: light load on the logic output} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Np1_second model=pmos_lvt l=20n nfin=12}
T {12 fins as INVx4: MSB line (3 x 6144 fins) 0.49 ns at 50%, 1.76 ns 10-90 rising at tt} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nn1_second model=nmos_lvt l=20n nfin=12}
T {12 fins as INVx4: MSB line 0.82 ns at 50%, 1.14 ns 10-90 falling at tt} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {capa.sym} 600 40 0 0 {name=Cmid m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 600 10 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 600 70 0 0 {name=l18 lab=vss}
T {local net} 640 30 0 0 0.2 0.2 {}
