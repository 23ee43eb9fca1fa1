v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_sense.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=4.5
W=120
nf=12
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=MG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 120 L 4.5: 540 um2 each, cuts the drain-difference and mismatch shares of the trip, W/L and overdrive kept} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2
L=4.5
W=120
nf=12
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
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=MG}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {matched to M1, two-row common centroid with end dummies} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3
L=1
W=40
nf=8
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
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=MG}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VCLAMP}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=RL}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {W 40 L 1 nf 8: 40 um2 for 0.75 mV sigma, replicated in the bias. L 2 would slow the margin-high read} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
L=1
W=40
nf=8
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=D4}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=VCLAMP}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=SL}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {matched to M3, 2x2 common centroid with end dummies} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M5
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=SRST}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VSS}
T {W 8: OUT near 50 mV against the margin-low mirror current} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=M6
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
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {minimum: mirror is off in power-down} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 280 0 0 {name=M7
L=0.35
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
C {lab_pin.sym} 660 310 0 1 {name=l25 lab=MG}
C {lab_pin.sym} 620 280 0 0 {name=l26 lab=PDB}
C {lab_pin.sym} 660 250 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 280 0 1 {name=l28 lab=VDD}
T {W 2 L 0.35: only the gate charge to move; L 0.15 would leak 0.4 uA into MG at ff_hot} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=M9
L=0.15
W=8
nf=4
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
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=D4}
C {lab_pin.sym} 940 280 0 0 {name=l30 lab=SRST_N}
C {lab_pin.sym} 980 310 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 980 280 0 1 {name=l32 lab=VSS}
T {W 8 as M5: joins the clamp to OUT while sensing, opens in reset so M4 never pulls SL down} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M10
L=0.15
W=4
nf=2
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
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=SRST}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=D4}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VSS}
T {W 4: holds D4 a threshold under VDD in reset, so SL stays at its operating point without the mirror} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 560 0 0 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 590 0 1 {name=l37 lab=SRST_N}
C {lab_pin.sym} 300 560 0 0 {name=l38 lab=SRST}
C {lab_pin.sym} 340 530 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 340 560 0 1 {name=l40 lab=VDD}
T {local SRST inverter, drives only the gate of M9} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=M12
L=0.15
W=0.5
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
C {lab_pin.sym} 660 530 0 1 {name=l41 lab=SRST_N}
C {lab_pin.sym} 620 560 0 0 {name=l42 lab=SRST}
C {lab_pin.sym} 660 590 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 560 0 1 {name=l44 lab=VSS}
T {local SRST inverter} 600 620 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VCLAMP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=SL}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=RL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SRST}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=PDB}
C {opin.sym} -400 -80 0 0 {name=p9 lab=OUT}
