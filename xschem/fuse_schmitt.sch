v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_schmitt.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 0.42 L 0.35 lvt: with pfet_01v8 VT- falls to 0.55 V at ss_cold and the hysteresis spreads 210-470 mV. Small for input charge} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=OUTB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=mid_p}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {W 0.42 L 0.35 lvt: as M1} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M3
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=mid_p}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {W 0.42 L 2 lvt: weak feedback, sets VT- and 190-280 mV of hysteresis over corners} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=mid_n}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {W 1 L 0.15: VT+ near 1 V, 5 fF of input charge} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M5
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
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=mid_n}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VSS}
T {W 1 L 0.15: as M4} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=M6
L=0.3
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
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=mid_n}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {W 0.42 L 0.3: weak feedback, sets VT+} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M7
L=0.8
W=2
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
C {lab_pin.sym} 660 250 0 1 {name=l25 lab=mid_n}
C {lab_pin.sym} 620 280 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 660 310 0 1 {name=l27 lab=mid_n}
C {lab_pin.sym} 660 280 0 1 {name=l28 lab=VSS}
T {W 2 L 0.8, gate on VDD: 19 fF on mid_n at VSS and 20 fF at 0.3 V below, channel inverted there; the Schmitt alone at ff_cold with a 0.1 ns fall of IN: mid_n -0.061 V, -0.266 V without it} 600 340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=OUTB}
