v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_bit.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MS1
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sel_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {as fuse_buf M1: low leakage} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MS2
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
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=sel_bar}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {as fuse_buf M2} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MS3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=sel_buf}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=sel_bar}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {narrow: a slow turn-on lets the forming channel drain its own kick off FUSE} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MS4
L=0.15
W=3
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=sel_buf}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=sel_bar}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {W 3 nf 2: holds the read switch off while FUSE swings to VPP} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 280 0 0 {name=MR
L=0.5
W=100
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=FUSE}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=sel_buf}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=SL}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VSS}
T {thick oxide: FUSE rises to VPP in a pulse; W 100 L 0.5 is about 92 Ohm at ss_hot} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 280 0 0 {name=MB
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=FUSE}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=sel_bar}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {W 0.42 L 1: a small gate on sel_bar; about 10 uA in a pulse beside its mA} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 280 0 0 {name=MP1
L=0.35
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
C {lab_pin.sym} 660 310 0 1 {name=l25 lab=pgm_bar}
C {lab_pin.sym} 620 280 0 0 {name=l26 lab=PGM}
C {lab_pin.sym} 660 250 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 280 0 1 {name=l28 lab=VDD}
T {narrow: a slow pgm_bar edge keeps the kick on pgm_buf inside the rails} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=MP2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=pgm_bar}
C {lab_pin.sym} 940 280 0 0 {name=l30 lab=PGM}
C {lab_pin.sym} 980 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 280 0 1 {name=l32 lab=VSS}
T {as MP1} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP3
L=0.35
W=6
nf=2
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
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=pgm_buf}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=pgm_bar}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VDD}
T {W 6 nf 2: loads pgm_bar, so the edge of PGM does not kick it past the rails} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 560 0 0 {name=MP4
L=0.15
W=3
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
C {lab_pin.sym} 340 530 0 1 {name=l37 lab=pgm_buf}
C {lab_pin.sym} 300 560 0 0 {name=l38 lab=pgm_bar}
C {lab_pin.sym} 340 590 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 560 0 1 {name=l40 lab=VSS}
T {as MS4} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 560 0 0 {name=MH
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 660 590 0 1 {name=l41 lab=drive}
C {lab_pin.sym} 620 560 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 660 530 0 1 {name=l43 lab=VPP}
C {lab_pin.sym} 660 560 0 1 {name=l44 lab=VPP}
T {weak hold, W 1 L 4: pulls the driver gate to VPP within 0.1 us once MG lets go} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 560 0 0 {name=MG
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 530 0 1 {name=l45 lab=pull}
C {lab_pin.sym} 940 560 0 0 {name=l46 lab=pgm_buf}
C {lab_pin.sym} 980 590 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 560 0 1 {name=l48 lab=VSS}
T {pull-down, gate on the VDD side: with MC overpowers MH about 10 times at ss_hot} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 840 0 0 {name=MC
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=drive}
C {lab_pin.sym} -20 840 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l51 lab=pull}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=VSS}
T {cascode on VDD: keeps the VPP swing of drive off pgm_buf, and opens when VDD falls} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 840 0 0 {name=MD
L=0.5
W=91
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 340 870 0 1 {name=l53 lab=FUSE}
C {lab_pin.sym} 300 840 0 0 {name=l54 lab=drive}
C {lab_pin.sym} 340 810 0 1 {name=l55 lab=VPP}
C {lab_pin.sym} 340 840 0 1 {name=l56 lab=VPP}
T {W 91 L 0.5: 6 mA into 250 Ohm at ss_hot, under 5 mA with VPP at 1.98 V at fs_cold} 280 900 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VPP}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=FUSE}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=SL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=SEL}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=PGM}
