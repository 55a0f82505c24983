v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @weight=1 @symname"
template="name=X1"}
V {}
S {}
E {}
B 4 -20 -30 60 50 {}
L 4 -40 -20 -20 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=node dir=inout}
T {node} -15 -25 0 0 0.15 0.15 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=ctl dir=in}
T {ctl} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vdd dir=inout}
T {vdd} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vss dir=inout}
T {vss} -15 35 0 0 0.15 0.15 {}
T {dco_coarse_cell} 0 55 0 0 0.2 0.2 {}
