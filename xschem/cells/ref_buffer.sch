v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
T {2 fins: squares the 30 ps edge, light on 1 kOhm} 60 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ref_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=2}
T {2 fins: squares the 30 ps edge, light on 1 kOhm} 60 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=ref_n}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {pfet.sym} 0 400 0 0 {name=Np2 model=pmos_lvt l=20n nfin=10}
T {10 fins: drives 3 fF, or 16 sampler clocks in the TDC} 60 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=ref_clk}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ref_n}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=7}
T {7 fins: sets the sampling offset in the TDC} 60 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=ref_clk}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {capa.sym} 400 0 0 0 {name=C1 m=1 value="\{0.15f*cap_scale*wire_scale\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=ref_n}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref_in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
