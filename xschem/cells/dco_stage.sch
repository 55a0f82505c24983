v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -180 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=enable_n}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Nheader model=pmos_lvt l=40n nfin=3240}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=enable_n}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=rail}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {3240 fins, twice the pull-up: only light starving while on. In stage 0, enable_n high cuts the supply and stops the ring} 90 -210 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 0 0 {name=Npull model=pmos_lvt l=40n nfin=1620}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=rail}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
T {1620 fins at 40n: sets the power and noise at 5.0 GHz} 90 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 80 0 0 {name=Nfall model=nmos_lvt l=40n nfin=1620}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=vss}
T {1620 fins at 40n: matched to the pull-up through the header} 90 70 0 0 0.2 0.2 {}
C {capa.sym} 400 -60 0 0 {name=Cload m=1 value="\{650f*cap_scale\}"}
C {lab_pin.sym} 400 -90 0 0 {name=l13 lab=out}
C {lab_pin.sym} 400 -30 0 0 {name=l14 lab=vss}
T {650 fF: band 0, fine 8 at 5.33 GHz at ss, 105 C with wire loads doubled; the junctions take the rest of the node} 440 -70 0 0 0.2 0.2 {}
C {capa.sym} 400 80 0 0 {name=Crail m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 50 0 0 {name=l15 lab=rail}
C {lab_pin.sym} 400 110 0 0 {name=l16 lab=vss}
T {local net} 440 70 0 0 0.2 0.2 {}
