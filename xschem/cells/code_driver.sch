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
C {INVx1.sym} 0 0 0 0 {name=Xfirst}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=in}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=mid}
T {INVx1: light load on the logic output} 80 0 0 0 0.2 0.2 {}
C {INVx4.sym} 300 0 0 0 {name=Xsecond}
C {lab_pin.sym} 260 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 260 20 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 260 40 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 260 60 0 0 {name=l8 lab=out}
T {INVx4: MSB line (3 x 6144 fins) 0.6 ns at 50%, 2.1 ns 10-90 at tt} 380 0 0 0 0.2 0.2 {}
C {capa.sym} 600 40 0 0 {name=Cmid m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 600 10 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 600 70 0 0 {name=l10 lab=vss}
T {local net} 640 30 0 0 0.2 0.2 {}
