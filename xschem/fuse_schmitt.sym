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
T {IN} -35 -5 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {OUTB} 35 -5 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
T {VDD} 5 -18 0 0 0.15 0.15 {}
T {VSS} 5 6 0 0 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUTB dir=out}
T {@symname} -35 45 0 0 0.2 0.2 {}
T {@name} 15 -45 0 0 0.2 0.2 {}
