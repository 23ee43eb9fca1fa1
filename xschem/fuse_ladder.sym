v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 90 -20 70 -20 {}
L 4 90 0 70 0 {}
L 4 -50 60 -50 40 {}
B 5 -52.5 57.5 -47.5 62.5 {name=VSS dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=TLO dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=TNOM dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=THI dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=SL dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=RL dir=inout}
T {TLO} -65 -26 0 0 0.2 0.2 {}
T {TNOM} -65 -6 0 0 0.2 0.2 {}
T {THI} -65 14 0 0 0.2 0.2 {}
T {SL} 65 -26 0 1 0.2 0.2 {}
T {RL} 65 -6 0 1 0.2 0.2 {}
T {VSS} -60 25 0 0 0.2 0.2 {}
T {@symname} -65 45 0 0 0.2 0.2 {}
T {@name} -65 -60 0 0 0.2 0.2 {}
