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
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 80 -20 60 -20 {}
L 4 -40 -60 -40 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 -40 60 -40 40 {}
L 4 -20 60 -20 40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPP dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=FUSE dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=SL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SEL dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PGM dir=in}
T {SEL} -55 -26 0 0 0.2 0.2 {}
T {PGM} -55 -6 0 0 0.2 0.2 {}
T {SL} 55 -26 0 1 0.2 0.2 {}
T {VDD} -50 -37 0 0 0.2 0.2 {}
T {VPP} -30 -37 0 0 0.2 0.2 {}
T {VSS} -50 25 0 0 0.2 0.2 {}
T {FUSE} -30 25 0 0 0.2 0.2 {}
T {@symname} -55 45 0 0 0.2 0.2 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
