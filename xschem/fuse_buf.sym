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
T {A} -35 -15 0 0 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {Y} 35 -15 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {YB} 35 5 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
T {VDD} 5 -28 0 0 0.15 0.15 {}
T {VSS} 5 16 0 0 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=Y dir=out}
B 5 57.5 7.5 62.5 12.5 {name=YB dir=out}
T {@symname} -35 55 0 0 0.2 0.2 {}
T {@name} 15 -55 0 0 0.2 0.2 {}
