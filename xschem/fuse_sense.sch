v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_sense_cells.py} -400 -480 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VCLAMP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=SL}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=RL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SRST}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=PD}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=PDB}
C {opin.sym} -400 -80 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M1
L=3
W=80
nf=8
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
C {lab_pin.sym} 20 -220 2 0 {name=l10 sig_type=std_logic lab=MG}
C {lab_pin.sym} -20 -250 0 0 {name=l11 sig_type=std_logic lab=MG}
C {lab_pin.sym} 20 -280 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 2 0 {name=l13 sig_type=std_logic lab=VDD}
T {W 80 L 3: 240 um2, 0.44 V overdrive at tt, long L keeps the drain-difference error near 1%} 60 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M2
L=3
W=80
nf=8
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
C {lab_pin.sym} 420 -220 2 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 -250 0 0 {name=l15 sig_type=std_logic lab=MG}
C {lab_pin.sym} 420 -280 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -250 2 0 {name=l17 sig_type=std_logic lab=VDD}
T {matched to M1, 2x2 common centroid with end dummies} 460 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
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
C {lab_pin.sym} 20 -30 2 0 {name=l18 sig_type=std_logic lab=MG}
C {lab_pin.sym} -20 0 0 0 {name=l19 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 20 30 2 0 {name=l20 sig_type=std_logic lab=RL}
C {lab_pin.sym} 20 0 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {W 40 L 1 nf 8: fixed, replicated in the bias} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4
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
C {lab_pin.sym} 420 -30 2 0 {name=l22 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 420 30 2 0 {name=l24 sig_type=std_logic lab=SL}
C {lab_pin.sym} 420 0 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {matched to M3, 2x2 common centroid} 460 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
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
C {lab_pin.sym} 820 -30 2 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=SRST}
C {lab_pin.sym} 820 30 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l29 sig_type=std_logic lab=VSS}
T {W 8: OUT near 50 mV against the margin-low mirror current} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M6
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
C {lab_pin.sym} 1120 -30 2 0 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 0 0 0 {name=l31 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1120 30 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {minimum: mirror is off in power-down} 1160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M7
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
C {lab_pin.sym} 820 -220 2 0 {name=l34 sig_type=std_logic lab=MG}
C {lab_pin.sym} 780 -250 0 0 {name=l35 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 -280 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -250 2 0 {name=l37 sig_type=std_logic lab=VDD}
T {W 2 L 0.35: only the gate charge to move; L 0.15 would leak 0.4 uA into MG at ff_hot} 860 -330 0 0 0.25 0.25 {}
C {capa.sym} 1100 -250 0 0 {name=C1
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1100 -280 2 0 {name=l38 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1100 -220 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {estimate: 80 um of mirror gate route} 1140 -290 0 0 0.25 0.25 {}
