v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -70 -10 -50 -10 {}
L 4 70 -10 50 -10 {}
L 4 -30 -50 -30 -30 {}
L 4 -10 -50 -10 -30 {}
L 4 -30 50 -30 30 {}
B 5 -32.5 -52.5 -27.5 -47.5 {name=VDD dir=inout}
B 5 -32.5 47.5 -27.5 52.5 {name=VSS dir=inout}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VPP dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=EN dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=VPP_OK dir=out}
T {EN} -45 -16 0 0 0.2 0.2 {}
T {VPP_OK} 45 -16 0 1 0.2 0.2 {}
T {VDD} -40 -27 0 0 0.2 0.2 {}
T {VPP} -20 -27 0 0 0.2 0.2 {}
T {VSS} -40 15 0 0 0.2 0.2 {}
T {@symname} -45 35 0 0 0.2 0.2 {}
T {@name} -45 -50 0 0 0.2 0.2 {}
