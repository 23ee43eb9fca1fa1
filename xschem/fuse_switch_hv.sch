v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_switch_hv.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W 100 L 0.5 nf 10: same device as the read switch of fuse_bit, about 92 Ohm at ss_hot} -40 60 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
