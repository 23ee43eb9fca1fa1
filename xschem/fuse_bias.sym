v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PD dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PDB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VCLAMP dir=out}
T {VDD} -10 -37 0 0 0.15 0.15 {}
T {VSS} -10 25 0 0 0.15 0.15 {}
T {PD} -55 -27 0 0 0.15 0.15 {}
T {PDB} -55 13 0 0 0.15 0.15 {}
T {VCLAMP} 10 -7 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} 5 -55 0 0 0.2 0.2 {}
