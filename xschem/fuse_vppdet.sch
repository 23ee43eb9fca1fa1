v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_vppdet.py} -400 -480 0 0 0.25 0.25 {}
T {VPP_OK rises where MN draws the reference current: 5/9 of VPP against a Vgs near the zero-temperature point} -400 -560 0 0 0.2 0.2 {}
T {Every branch from VPP has its own footer, so the detector draws only leakage while EN is low} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ME1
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {as fuse_buf M1: low leakage} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=ME2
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
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=en_bar}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {as fuse_buf M2} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=ME3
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
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=en_buf}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=en_bar}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {drives three footer gates} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=ME4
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=en_buf}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=en_bar}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {as ME3} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 280 0 0 {name=RD1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 250 0 1 {name=l17 lab=VPP}
C {lab_pin.sym} 0 310 0 1 {name=l18 lab=div1}
C {lab_pin.sym} -20 280 0 0 {name=l19 lab=VSS}
T {25 kOhm unit; four above tap and five below set it to 5/9 of VPP} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 280 0 0 {name=RD2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 250 0 1 {name=l20 lab=div1}
C {lab_pin.sym} 320 310 0 1 {name=l21 lab=div2}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=VSS}
T {as RD1} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 280 0 0 {name=RD3
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 250 0 1 {name=l23 lab=div2}
C {lab_pin.sym} 640 310 0 1 {name=l24 lab=div3}
C {lab_pin.sym} 620 280 0 0 {name=l25 lab=VSS}
T {as RD1} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 280 0 0 {name=RD4
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 250 0 1 {name=l26 lab=div3}
C {lab_pin.sym} 960 310 0 1 {name=l27 lab=tap}
C {lab_pin.sym} 940 280 0 0 {name=l28 lab=VSS}
T {as RD1} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RD5
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l29 lab=tap}
C {lab_pin.sym} 0 590 0 1 {name=l30 lab=div5}
C {lab_pin.sym} -20 560 0 0 {name=l31 lab=VSS}
T {as RD1} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 560 0 0 {name=RD6
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 530 0 1 {name=l32 lab=div5}
C {lab_pin.sym} 320 590 0 1 {name=l33 lab=div6}
C {lab_pin.sym} 300 560 0 0 {name=l34 lab=VSS}
T {as RD1} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 560 0 0 {name=RD7
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 530 0 1 {name=l35 lab=div6}
C {lab_pin.sym} 640 590 0 1 {name=l36 lab=div7}
C {lab_pin.sym} 620 560 0 0 {name=l37 lab=VSS}
T {as RD1} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 560 0 0 {name=RD8
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 530 0 1 {name=l38 lab=div7}
C {lab_pin.sym} 960 590 0 1 {name=l39 lab=div8}
C {lab_pin.sym} 940 560 0 0 {name=l40 lab=VSS}
T {as RD1} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 840 0 0 {name=RD9
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l41 lab=div8}
C {lab_pin.sym} 0 870 0 1 {name=l42 lab=div_foot}
C {lab_pin.sym} -20 840 0 0 {name=l43 lab=VSS}
T {as RD1} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 840 0 0 {name=MF1
L=0.5
W=4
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
C {lab_pin.sym} 340 810 0 1 {name=l44 lab=div_foot}
C {lab_pin.sym} 300 840 0 0 {name=l45 lab=en_buf}
C {lab_pin.sym} 340 870 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 340 840 0 1 {name=l47 lab=VSS}
T {footer: about 1 kOhm, under 0.5% of the lower leg} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 840 0 0 {name=MN
L=4
W=3.2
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
C {lab_pin.sym} 660 810 0 1 {name=l48 lab=mirror}
C {lab_pin.sym} 620 840 0 0 {name=l49 lab=tap}
C {lab_pin.sym} 660 870 0 1 {name=l50 lab=sense_foot}
C {lab_pin.sym} 660 840 0 1 {name=l51 lab=VSS}
T {W 3.2 L 4: near its zero-temperature point at the trip current, so the trip holds over temperature} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 840 0 0 {name=MF2
L=0.5
W=4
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
C {lab_pin.sym} 980 810 0 1 {name=l52 lab=sense_foot}
C {lab_pin.sym} 940 840 0 0 {name=l53 lab=en_buf}
C {lab_pin.sym} 980 870 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 980 840 0 1 {name=l55 lab=VSS}
T {footer, as MF1} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=MM1
L=2
W=4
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
C {lab_pin.sym} 20 1150 0 1 {name=l56 lab=mirror}
C {lab_pin.sym} -20 1120 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} 20 1090 0 1 {name=l58 lab=VPP}
C {lab_pin.sym} 20 1120 0 1 {name=l59 lab=VPP}
T {mirror diode of MN current} -40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1120 0 0 {name=MM2
L=2
W=4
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
C {lab_pin.sym} 340 1150 0 1 {name=l60 lab=compare}
C {lab_pin.sym} 300 1120 0 0 {name=l61 lab=mirror}
C {lab_pin.sym} 340 1090 0 1 {name=l62 lab=VPP}
C {lab_pin.sym} 340 1120 0 1 {name=l63 lab=VPP}
T {copy onto compare, 1:1} 280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1120 0 0 {name=RR1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1090 0 1 {name=l64 lab=VPP}
C {lab_pin.sym} 640 1150 0 1 {name=l65 lab=ref1}
C {lab_pin.sym} 620 1120 0 0 {name=l66 lab=VSS}
T {four units of the divider resistor, 100 kOhm} 600 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1120 0 0 {name=RR2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 1090 0 1 {name=l67 lab=ref1}
C {lab_pin.sym} 960 1150 0 1 {name=l68 lab=ref2}
C {lab_pin.sym} 940 1120 0 0 {name=l69 lab=VSS}
T {as RR1} 920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1400 0 0 {name=RR3
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1370 0 1 {name=l70 lab=ref2}
C {lab_pin.sym} 0 1430 0 1 {name=l71 lab=ref3}
C {lab_pin.sym} -20 1400 0 0 {name=l72 lab=VSS}
T {as RR1} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1400 0 0 {name=RR4
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1370 0 1 {name=l73 lab=ref3}
C {lab_pin.sym} 320 1430 0 1 {name=l74 lab=ref_gate}
C {lab_pin.sym} 300 1400 0 0 {name=l75 lab=VSS}
T {as RR1} 280 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1400 0 0 {name=MR1
L=2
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
C {lab_pin.sym} 660 1370 0 1 {name=l76 lab=ref_gate}
C {lab_pin.sym} 620 1400 0 0 {name=l77 lab=ref_gate}
C {lab_pin.sym} 660 1430 0 1 {name=l78 lab=ref_foot}
C {lab_pin.sym} 660 1400 0 1 {name=l79 lab=VSS}
T {reference diode} 600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1400 0 0 {name=MF3
L=0.5
W=4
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
C {lab_pin.sym} 980 1370 0 1 {name=l80 lab=ref_foot}
C {lab_pin.sym} 940 1400 0 0 {name=l81 lab=en_buf}
C {lab_pin.sym} 980 1430 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 980 1400 0 1 {name=l83 lab=VSS}
T {footer, as MF1} 920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=MR2
L=2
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
C {lab_pin.sym} 20 1650 0 1 {name=l84 lab=compare}
C {lab_pin.sym} -20 1680 0 0 {name=l85 lab=ref_gate}
C {lab_pin.sym} 20 1710 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l87 lab=VSS}
T {sinks the reference from compare; holds it low while EN is low} -40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1680 0 0 {name=MO
L=0.5
W=1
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
C {lab_pin.sym} 340 1650 0 1 {name=l88 lab=ok_bar}
C {lab_pin.sym} 300 1680 0 0 {name=l89 lab=compare}
C {lab_pin.sym} 340 1710 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 340 1680 0 1 {name=l91 lab=VSS}
T {thick oxide: its gate sees VPP} 280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1680 0 0 {name=MZ
L=4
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
C {lab_pin.sym} 660 1710 0 1 {name=l92 lab=ok_bar}
C {lab_pin.sym} 620 1680 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 660 1650 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 660 1680 0 1 {name=l95 lab=VDD}
T {weak pull-up, about 1 uA, which MO overpowers; draws only while VPP is detected} 600 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1680 0 0 {name=MA1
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
C {lab_pin.sym} 980 1710 0 1 {name=l96 lab=nor_mid}
C {lab_pin.sym} 940 1680 0 0 {name=l97 lab=ok_bar}
C {lab_pin.sym} 980 1650 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 980 1680 0 1 {name=l99 lab=VDD}
T {NOR of ok_bar and en_bar} 920 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MA2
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
C {lab_pin.sym} 20 1990 0 1 {name=l100 lab=VPP_OK}
C {lab_pin.sym} -20 1960 0 0 {name=l101 lab=en_bar}
C {lab_pin.sym} 20 1930 0 1 {name=l102 lab=nor_mid}
C {lab_pin.sym} 20 1960 0 1 {name=l103 lab=VDD}
T {as MA1} -40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1960 0 0 {name=MA3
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
C {lab_pin.sym} 340 1930 0 1 {name=l104 lab=VPP_OK}
C {lab_pin.sym} 300 1960 0 0 {name=l105 lab=ok_bar}
C {lab_pin.sym} 340 1990 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 340 1960 0 1 {name=l107 lab=VSS}
T {as MA1} 280 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1960 0 0 {name=MA4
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
C {lab_pin.sym} 660 1930 0 1 {name=l108 lab=VPP_OK}
C {lab_pin.sym} 620 1960 0 0 {name=l109 lab=en_bar}
C {lab_pin.sym} 660 1990 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 660 1960 0 1 {name=l111 lab=VSS}
T {VPP_OK low while EN is low} 600 2020 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VPP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VPP_OK}
