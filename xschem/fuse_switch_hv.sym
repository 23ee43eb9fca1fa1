v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -20 30 -20 {}
L 4 -30 20 30 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 -50 0 -30 0 {}
L 4 50 0 30 0 {}
L 4 -10 -40 -10 -20 {}
L 4 -10 40 -10 20 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=A dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=B dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=G dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=VSS dir=inout}
T {A} -25 -6 0 0 0.2 0.2 {}
T {B} 25 -6 0 1 0.2 0.2 {}
T {G} -20 -17 0 0 0.2 0.2 {}
T {VSS} -20 5 0 0 0.2 0.2 {}
T {@symname} -25 25 0 0 0.2 0.2 {}
T {@name} -25 -40 0 0 0.2 0.2 {}
