v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 60 0 40 0 {}
L 4 -20 -40 -20 -20 {}
L 4 -20 40 -20 20 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDD dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUTB dir=out}
T {IN} -35 -6 0 0 0.2 0.2 {}
T {OUTB} 35 -6 0 1 0.2 0.2 {}
T {VDD} -30 -17 0 0 0.2 0.2 {}
T {VSS} -30 5 0 0 0.2 0.2 {}
T {@symname} -35 25 0 0 0.2 0.2 {}
T {@name} -35 -40 0 0 0.2 0.2 {}
