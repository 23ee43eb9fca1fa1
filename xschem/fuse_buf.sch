v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_buf.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 2 L 0.35: L 0.15 leaks 0.2 uA/um at ff_hot, 14 buffers sit in power-down} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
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
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=YB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {W 1: as M1} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3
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
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {W 6 nf 2 L 0.35: Y edge about 1 ns into 150 fF at ss_cold, low leakage} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {W 3 nf 2: as M3} 920 60 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=A}
C {opin.sym} -400 -280 0 0 {name=p4 lab=Y}
C {opin.sym} -400 -240 0 0 {name=p5 lab=YB}
