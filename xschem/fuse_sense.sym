v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 90 -30 70 -30 {}
L 4 90 -10 70 -10 {}
L 4 90 10 70 10 {}
L 4 -50 -70 -50 -50 {}
L 4 -50 70 -50 50 {}
B 5 -52.5 -72.5 -47.5 -67.5 {name=VDD dir=inout}
B 5 -52.5 67.5 -47.5 72.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VCLAMP dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=SL dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=RL dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=SRST dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=PD dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=PDB dir=in}
B 5 87.5 7.5 92.5 12.5 {name=OUT dir=out}
T {VCLAMP} -65 -36 0 0 0.2 0.2 {}
T {SRST} -65 -16 0 0 0.2 0.2 {}
T {PD} -65 4 0 0 0.2 0.2 {}
T {PDB} -65 24 0 0 0.2 0.2 {}
T {SL} 65 -36 0 1 0.2 0.2 {}
T {RL} 65 -16 0 1 0.2 0.2 {}
T {OUT} 65 4 0 1 0.2 0.2 {}
T {VDD} -60 -47 0 0 0.2 0.2 {}
T {VSS} -60 35 0 0 0.2 0.2 {}
T {@symname} -65 55 0 0 0.2 0.2 {}
T {@name} -65 -70 0 0 0.2 0.2 {}
