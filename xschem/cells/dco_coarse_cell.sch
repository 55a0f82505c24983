v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=ctl}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vss}
C {capa.sym} 0 -60 0 0 {name=Cweight m=1 value="\{(weight*37f-(weight-1)*0.15f)*cap_scale\}"}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=plate}
T {37 fF a weight less the plate wires it replaces: 31.5 fine LSB at every carry} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=Nswitch model=nmos_lvt l=20n nfin="\{24*weight\}"}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=plate}
C {lab_pin.sym} -20 80 0 0 {name=l4 lab=ctl}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vss}
T {24 fins a weight: 8 ps RC at every weight} 90 70 0 0 0.2 0.2 {}
C {capa.sym} 400 80 0 0 {name=Cplate m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 50 0 0 {name=l7 lab=plate}
C {lab_pin.sym} 400 110 0 0 {name=l8 lab=vss}
T {local net} 440 70 0 0 0.2 0.2 {}
