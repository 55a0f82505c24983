v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist AO22x1_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
B 4 -20 -10 60 150 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VSS dir=in}
T {VSS} -15 -5 0 0 0.15 0.15 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VDD dir=in}
T {VDD} -15 15 0 0 0.15 0.15 {}
L 4 -40 40 -20 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=A1 dir=in}
T {A1} -15 35 0 0 0.15 0.15 {}
L 4 -40 60 -20 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=A2 dir=in}
T {A2} -15 55 0 0 0.15 0.15 {}
L 4 -40 80 -20 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=B2 dir=in}
T {B2} -15 75 0 0 0.15 0.15 {}
L 4 -40 100 -20 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=B1 dir=in}
T {B1} -15 95 0 0 0.15 0.15 {}
L 4 -40 120 -20 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=Y dir=out}
T {Y} -15 115 0 0 0.15 0.15 {}
T {AO22x1} 0 155 0 0 0.2 0.2 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
