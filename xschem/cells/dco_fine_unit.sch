v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=ctl}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {capa.sym} 0 -60 0 0 {name=Cunit m=1 value="\{1.2f*cap_scale\}"}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=plate}
T {1.2 fF: 5.4e-4 of f a unit at tt, 6.0e-4 at ss} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=Nswitch model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=plate}
C {lab_pin.sym} -20 80 0 0 {name=l4 lab=ctl}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vss}
T {1 fin: 6 ps RC, least off-state load} 90 70 0 0 0.2 0.2 {}
C {capa.sym} 400 80 0 0 {name=Cplate m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 50 0 0 {name=l7 lab=plate}
C {lab_pin.sym} 400 110 0 0 {name=l8 lab=vss}
T {local net} 440 70 0 0 0.2 0.2 {}
