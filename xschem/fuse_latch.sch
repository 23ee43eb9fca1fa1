v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_resolve_cells.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
T {W 0.84: ENB edge close to the EN edge} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=VSS}
T {W 0.42: minimum} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=store}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {W 0.42: input gate, open while EN high} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=DB}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=store}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {W 0.42: input gate, matched to M3 to cancel charge injection} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=store_b}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=store}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VDD}
T {W 0.84: forward inverter} -40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l17 lab=store_b}
C {lab_pin.sym} 280 260 0 0 {name=l18 lab=store}
C {lab_pin.sym} 320 290 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l20 lab=VSS}
T {W 0.42: forward inverter} 260 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 1 {name=l21 lab=keep}
C {lab_pin.sym} 580 260 0 0 {name=l22 lab=store_b}
C {lab_pin.sym} 620 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 260 0 1 {name=l24 lab=VDD}
T {W 0.42: feedback inverter, only closes the loop while EN is low} 560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l25 lab=keep}
C {lab_pin.sym} 880 260 0 0 {name=l26 lab=store_b}
C {lab_pin.sym} 920 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l28 lab=VSS}
T {W 0.42: feedback inverter} 860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=keep}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=store}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=VSS}
T {W 0.42: feedback gate, closed while EN low} -40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 550 0 1 {name=l33 lab=keep}
C {lab_pin.sym} 280 520 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 320 490 0 1 {name=l35 lab=store}
C {lab_pin.sym} 320 520 0 1 {name=l36 lab=VDD}
T {W 0.42: feedback gate} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M11
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 550 0 1 {name=l37 lab=out_b}
C {lab_pin.sym} 580 520 0 0 {name=l38 lab=store_b}
C {lab_pin.sym} 620 490 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 520 0 1 {name=l40 lab=VDD}
T {W 0.84: predriver} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 490 0 1 {name=l41 lab=out_b}
C {lab_pin.sym} 880 520 0 0 {name=l42 lab=store_b}
C {lab_pin.sym} 920 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l44 lab=VSS}
T {W 0.42: predriver} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M13
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 780 0 0 {name=l45 lab=out_b}
C {lab_pin.sym} 20 750 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l47 lab=VDD}
T {W 2: DOUT edge under 1 ns into 30 fF at ss_cold} -40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M14
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 750 0 1 {name=l48 lab=DOUT}
C {lab_pin.sym} 280 780 0 0 {name=l49 lab=out_b}
C {lab_pin.sym} 320 810 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l51 lab=VSS}
T {W 1: as M13} 260 840 0 0 0.2 0.2 {}
C {capa.sym} 600 780 0 0 {name=C1
m=1
value=2f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 600 750 0 0 {name=l52 lab=ENB}
C {lab_pin.sym} 600 810 0 0 {name=l53 lab=VSS}
T {ENB route to both gates, estimate} 630 820 0 0 0.2 0.2 {}
C {capa.sym} 900 780 0 0 {name=C2
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 900 750 0 0 {name=l54 lab=store}
C {lab_pin.sym} 900 810 0 0 {name=l55 lab=VSS}
T {storage node route, estimate} 930 820 0 0 0.2 0.2 {}
C {capa.sym} 0 1040 0 0 {name=C3
m=1
value=1f
footprint=1206
device="estimated wire"}
C {lab_pin.sym} 0 1010 0 0 {name=l56 lab=store_b}
C {lab_pin.sym} 0 1070 0 0 {name=l57 lab=VSS}
T {route to the predriver, estimate} 30 1080 0 0 0.2 0.2 {}
C {iopin.sym} 20 -30 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} 320 30 0 1 {name=p_VSS lab=VSS}
C {ipin.sym} 620 -30 0 1 {name=p_DB lab=DB}
C {ipin.sym} -20 0 0 0 {name=p_EN lab=EN}
C {opin.sym} 20 810 0 0 {name=p_DOUT lab=DOUT}
