v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
L 4 60 -10 40 -10 {}
L 4 60 10 40 10 {}
L 4 -20 -50 -20 -30 {}
L 4 -20 50 -20 30 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=Y dir=out}
B 5 57.5 7.5 62.5 12.5 {name=YB dir=out}
T {A} -35 -16 0 0 0.2 0.2 {}
T {Y} 35 -16 0 1 0.2 0.2 {}
T {YB} 35 4 0 1 0.2 0.2 {}
T {VDD} -30 -27 0 0 0.2 0.2 {}
T {VSS} -30 15 0 0 0.2 0.2 {}
T {@symname} -35 35 0 0 0.2 0.2 {}
T {@name} -35 -50 0 0 0.2 0.2 {}
