v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_latch.py} -400 -480 0 0 0.25 0.25 {}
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
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W 0.84: ENB edge close to the EN edge} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2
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
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {W 0.42: minimum} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3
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
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=DB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=store}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {W 0.42: input gate, open while EN high} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4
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
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=store}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {W 0.42: input gate, matched to M3 to cancel charge injection} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M5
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
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=store_b}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=store}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VDD}
T {W 0.84: forward inverter} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 280 0 0 {name=M6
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
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=store_b}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=store}
C {lab_pin.sym} 340 310 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VSS}
T {W 0.42: forward inverter} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 280 0 0 {name=M7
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
C {lab_pin.sym} 660 310 0 1 {name=l25 lab=keep}
C {lab_pin.sym} 620 280 0 0 {name=l26 lab=store_b}
C {lab_pin.sym} 660 250 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 660 280 0 1 {name=l28 lab=VDD}
T {W 0.42: feedback inverter, only closes the loop while EN is low} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 280 0 0 {name=M8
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
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=keep}
C {lab_pin.sym} 940 280 0 0 {name=l30 lab=store_b}
C {lab_pin.sym} 980 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 280 0 1 {name=l32 lab=VSS}
T {W 0.42: feedback inverter} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M9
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
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=keep}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=store}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VSS}
T {W 0.42: feedback gate, closed while EN low} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 560 0 0 {name=M10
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
C {lab_pin.sym} 340 590 0 1 {name=l37 lab=keep}
C {lab_pin.sym} 300 560 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 340 530 0 1 {name=l39 lab=store}
C {lab_pin.sym} 340 560 0 1 {name=l40 lab=VDD}
T {W 0.42: feedback gate} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 560 0 0 {name=M11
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
C {lab_pin.sym} 660 590 0 1 {name=l41 lab=out_b}
C {lab_pin.sym} 620 560 0 0 {name=l42 lab=store_b}
C {lab_pin.sym} 660 530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 660 560 0 1 {name=l44 lab=VDD}
T {W 0.84: predriver} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=M12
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
C {lab_pin.sym} 980 530 0 1 {name=l45 lab=out_b}
C {lab_pin.sym} 940 560 0 0 {name=l46 lab=store_b}
C {lab_pin.sym} 980 590 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 560 0 1 {name=l48 lab=VSS}
T {W 0.42: predriver} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M13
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
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=DOUT}
C {lab_pin.sym} -20 840 0 0 {name=l50 lab=out_b}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=VDD}
T {W 2: DOUT edge under 1 ns into 30 fF at ss_cold} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=M14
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
C {lab_pin.sym} 340 810 0 1 {name=l53 lab=DOUT}
C {lab_pin.sym} 300 840 0 0 {name=l54 lab=out_b}
C {lab_pin.sym} 340 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 840 0 1 {name=l56 lab=VSS}
T {W 1: as M13} 280 900 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=DB}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=DOUT}
