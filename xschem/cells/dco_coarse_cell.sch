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
C {capa.sym} 0 -60 0 0 {name=Cweight m=1 value="\{(weight*37f-(weight-1)*0.15f)*cap_scale\}"}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=plate}
T {37 fF a weight less the plate wires it replaces: 31.5 fine LSB at every carry} 40 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=Nswitch model=nmos_lvt l=20n nfin="24*weight"}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=plate}
C {lab_pin.sym} -20 80 0 0 {name=l4 lab=ctl}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l6 lab=vss}
T {24 fins a weight: 8 ps RC at every weight} 90 70 0 0 0.2 0.2 {}
C {pfet.sym} -300 80 0 0 {name=Nbias model=pmos_lvt l=20n nfin="weight"}
C {lab_pin.sym} -280 50 0 1 {name=l7 lab=bias}
C {lab_pin.sym} -320 80 0 0 {name=l8 lab=ctl}
C {lab_pin.sym} -280 110 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 80 0 1 {name=l10 lab=vdd}
T {a fin a weight: 8k over the weight, small beside the resistor; holds the off plate at vdd, so the switch never conducts on the negative swing} -390 130 0 0 0.2 0.2 {}
C {res.sym} -200 -60 0 0 {name=Rbias value="\{67.5k/weight*res_scale\}" m=1}
C {lab_pin.sym} -200 -90 0 0 {name=l11 lab=plate}
C {lab_pin.sym} -200 -30 0 0 {name=l12 lab=bias}
T {67.5k over the weight: 2.5 ns at every weight; a smaller resistor loads the ring as a loss} -160 -70 0 0 0.2 0.2 {}
C {capa.sym} 400 80 0 0 {name=Cplate m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 50 0 0 {name=l13 lab=plate}
C {lab_pin.sym} 400 110 0 0 {name=l14 lab=vss}
T {local net} 440 70 0 0 0.2 0.2 {}
C {capa.sym} 400 -60 0 0 {name=Cbias m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 -90 0 0 {name=l15 lab=bias}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=vss}
T {local net} 440 -70 0 0 0.2 0.2 {}
