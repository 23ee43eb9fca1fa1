v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_vppdet.py} -400 -480 0 0 0.25 0.25 {}
T {VPP_OK rises where Q1 and the eight Q2 carry equal currents, which puts the bases at a bandgap voltage} -400 -560 0 0 0.2 0.2 {}
T {of about 1.22 V, half of VPP. No MOS threshold and no absolute resistance sets the trip} -400 -590 0 0 0.2 0.2 {}
T {MT feeds every branch from VPP, so while EN is low the bases sit at VSS and nothing draws} -400 -620 0 0 0.2 0.2 {}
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
T {drives the gate of MG} 600 60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 280 0 0 {name=MG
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
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=en_hv}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=en_buf}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=VSS}
T {pulls the gate of MT to VSS while EN is high} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 280 0 0 {name=MH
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
C {lab_pin.sym} 340 310 0 1 {name=l21 lab=en_hv}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l23 lab=VPP}
C {lab_pin.sym} 340 280 0 1 {name=l24 lab=VPP}
T {weak hold as in fuse_bit: keeps MT off while EN is low} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 280 0 0 {name=MT
L=0.5
W=20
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
C {lab_pin.sym} 660 310 0 1 {name=l25 lab=vpp_on}
C {lab_pin.sym} 620 280 0 0 {name=l26 lab=en_hv}
C {lab_pin.sym} 660 250 0 1 {name=l27 lab=VPP}
C {lab_pin.sym} 660 280 0 1 {name=l28 lab=VPP}
T {W 20: about 1.5 kOhm, under 1.5% of the upper divider leg} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 280 0 0 {name=RD1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 250 0 1 {name=l29 lab=vpp_on}
C {lab_pin.sym} 960 310 0 1 {name=l30 lab=upper1}
C {lab_pin.sym} 940 280 0 0 {name=l31 lab=VSS}
T {25 kOhm unit; five over five put the bases at half of VPP} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RD2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l32 lab=upper1}
C {lab_pin.sym} 0 590 0 1 {name=l33 lab=upper2}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=VSS}
T {as RD1} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 560 0 0 {name=RD3
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 530 0 1 {name=l35 lab=upper2}
C {lab_pin.sym} 320 590 0 1 {name=l36 lab=upper3}
C {lab_pin.sym} 300 560 0 0 {name=l37 lab=VSS}
T {as RD1} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 560 0 0 {name=RD4
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 530 0 1 {name=l38 lab=upper3}
C {lab_pin.sym} 640 590 0 1 {name=l39 lab=upper4}
C {lab_pin.sym} 620 560 0 0 {name=l40 lab=VSS}
T {as RD1} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 560 0 0 {name=RD5
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 530 0 1 {name=l41 lab=upper4}
C {lab_pin.sym} 960 590 0 1 {name=l42 lab=base}
C {lab_pin.sym} 940 560 0 0 {name=l43 lab=VSS}
T {as RD1} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 840 0 0 {name=RL1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l44 lab=base}
C {lab_pin.sym} 0 870 0 1 {name=l45 lab=lower1}
C {lab_pin.sym} -20 840 0 0 {name=l46 lab=VSS}
T {as RD1} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 840 0 0 {name=RL2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 810 0 1 {name=l47 lab=lower1}
C {lab_pin.sym} 320 870 0 1 {name=l48 lab=lower2}
C {lab_pin.sym} 300 840 0 0 {name=l49 lab=VSS}
T {as RL1} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 840 0 0 {name=RL3
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l50 lab=lower2}
C {lab_pin.sym} 640 870 0 1 {name=l51 lab=lower3}
C {lab_pin.sym} 620 840 0 0 {name=l52 lab=VSS}
T {as RL1} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 840 0 0 {name=RL4
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 810 0 1 {name=l53 lab=lower3}
C {lab_pin.sym} 960 870 0 1 {name=l54 lab=lower4}
C {lab_pin.sym} 940 840 0 0 {name=l55 lab=VSS}
T {as RL1} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1120 0 0 {name=RL5
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l56 lab=lower4}
C {lab_pin.sym} 0 1150 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -20 1120 0 0 {name=l58 lab=VSS}
T {as RL1} -40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 320 1120 0 0 {name=Q1
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1090 0 1 {name=l59 lab=col1}
C {lab_pin.sym} 300 1120 0 0 {name=l60 lab=base}
C {lab_pin.sym} 340 1150 0 1 {name=l61 lab=emit}
C {lab_pin.sym} 340 1120 0 1 {name=l62 lab=VSS}
T {unit emitter} 280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 640 1120 0 0 {name=Q2_1
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 1090 0 1 {name=l63 lab=col2}
C {lab_pin.sym} 620 1120 0 0 {name=l64 lab=base}
C {lab_pin.sym} 660 1150 0 1 {name=l65 lab=q2_emit}
C {lab_pin.sym} 660 1120 0 1 {name=l66 lab=VSS}
T {eight units, each its own instance for its own mismatch draw} 600 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 960 1120 0 0 {name=Q2_2
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 1090 0 1 {name=l67 lab=col2}
C {lab_pin.sym} 940 1120 0 0 {name=l68 lab=base}
C {lab_pin.sym} 980 1150 0 1 {name=l69 lab=q2_emit}
C {lab_pin.sym} 980 1120 0 1 {name=l70 lab=VSS}
T {as Q2_1} 920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 0 1400 0 0 {name=Q2_3
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 1 {name=l71 lab=col2}
C {lab_pin.sym} -20 1400 0 0 {name=l72 lab=base}
C {lab_pin.sym} 20 1430 0 1 {name=l73 lab=q2_emit}
C {lab_pin.sym} 20 1400 0 1 {name=l74 lab=VSS}
T {as Q2_1} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 320 1400 0 0 {name=Q2_4
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1370 0 1 {name=l75 lab=col2}
C {lab_pin.sym} 300 1400 0 0 {name=l76 lab=base}
C {lab_pin.sym} 340 1430 0 1 {name=l77 lab=q2_emit}
C {lab_pin.sym} 340 1400 0 1 {name=l78 lab=VSS}
T {as Q2_1} 280 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 640 1400 0 0 {name=Q2_5
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 1370 0 1 {name=l79 lab=col2}
C {lab_pin.sym} 620 1400 0 0 {name=l80 lab=base}
C {lab_pin.sym} 660 1430 0 1 {name=l81 lab=q2_emit}
C {lab_pin.sym} 660 1400 0 1 {name=l82 lab=VSS}
T {as Q2_1} 600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 960 1400 0 0 {name=Q2_6
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 1370 0 1 {name=l83 lab=col2}
C {lab_pin.sym} 940 1400 0 0 {name=l84 lab=base}
C {lab_pin.sym} 980 1430 0 1 {name=l85 lab=q2_emit}
C {lab_pin.sym} 980 1400 0 1 {name=l86 lab=VSS}
T {as Q2_1} 920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 0 1680 0 0 {name=Q2_7
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 1650 0 1 {name=l87 lab=col2}
C {lab_pin.sym} -20 1680 0 0 {name=l88 lab=base}
C {lab_pin.sym} 20 1710 0 1 {name=l89 lab=q2_emit}
C {lab_pin.sym} 20 1680 0 1 {name=l90 lab=VSS}
T {as Q2_1} -40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 320 1680 0 0 {name=Q2_8
model=npn_05v5_W1p00L1p00
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1650 0 1 {name=l91 lab=col2}
C {lab_pin.sym} 300 1680 0 0 {name=l92 lab=base}
C {lab_pin.sym} 340 1710 0 1 {name=l93 lab=q2_emit}
C {lab_pin.sym} 340 1680 0 1 {name=l94 lab=VSS}
T {as Q2_1} 280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1680 0 0 {name=RP1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1650 0 1 {name=l95 lab=q2_emit}
C {lab_pin.sym} 640 1710 0 1 {name=l96 lab=ptat1}
C {lab_pin.sym} 620 1680 0 0 {name=l97 lab=VSS}
T {50 kOhm carries the 54 mV of dVbe: about 1.1 uA a side at the trip} 600 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1680 0 0 {name=RP2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 1650 0 1 {name=l98 lab=ptat1}
C {lab_pin.sym} 960 1710 0 1 {name=l99 lab=emit}
C {lab_pin.sym} 940 1680 0 0 {name=l100 lab=VSS}
T {as RP1} 920 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1960 0 0 {name=RT1
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1930 0 1 {name=l101 lab=emit}
C {lab_pin.sym} 0 1990 0 1 {name=l102 lab=tail1}
C {lab_pin.sym} -20 1960 0 0 {name=l103 lab=VSS}
T {nine units over two: the PTAT rise cancels the fall of Vbe} -40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1960 0 0 {name=RT2
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1930 0 1 {name=l104 lab=tail1}
C {lab_pin.sym} 320 1990 0 1 {name=l105 lab=tail2}
C {lab_pin.sym} 300 1960 0 0 {name=l106 lab=VSS}
T {as RT1} 280 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 1960 0 0 {name=RT3
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1930 0 1 {name=l107 lab=tail2}
C {lab_pin.sym} 640 1990 0 1 {name=l108 lab=tail3}
C {lab_pin.sym} 620 1960 0 0 {name=l109 lab=VSS}
T {as RT1} 600 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 1960 0 0 {name=RT4
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 1930 0 1 {name=l110 lab=tail3}
C {lab_pin.sym} 960 1990 0 1 {name=l111 lab=tail4}
C {lab_pin.sym} 940 1960 0 0 {name=l112 lab=VSS}
T {as RT1} 920 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2240 0 0 {name=RT5
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2210 0 1 {name=l113 lab=tail4}
C {lab_pin.sym} 0 2270 0 1 {name=l114 lab=tail5}
C {lab_pin.sym} -20 2240 0 0 {name=l115 lab=VSS}
T {as RT1} -40 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 2240 0 0 {name=RT6
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 2210 0 1 {name=l116 lab=tail5}
C {lab_pin.sym} 320 2270 0 1 {name=l117 lab=tail6}
C {lab_pin.sym} 300 2240 0 0 {name=l118 lab=VSS}
T {as RT1} 280 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2240 0 0 {name=RT7
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 2210 0 1 {name=l119 lab=tail6}
C {lab_pin.sym} 640 2270 0 1 {name=l120 lab=tail7}
C {lab_pin.sym} 620 2240 0 0 {name=l121 lab=VSS}
T {as RT1} 600 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2240 0 0 {name=RT8
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 2210 0 1 {name=l122 lab=tail7}
C {lab_pin.sym} 960 2270 0 1 {name=l123 lab=tail8}
C {lab_pin.sym} 940 2240 0 0 {name=l124 lab=VSS}
T {as RT1} 920 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2520 0 0 {name=RT9
L=25.94
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2490 0 1 {name=l125 lab=tail8}
C {lab_pin.sym} 0 2550 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} -20 2520 0 0 {name=l127 lab=VSS}
T {as RT1} -40 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 2520 0 0 {name=MM1
L=2
W=8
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
C {lab_pin.sym} 340 2550 0 1 {name=l128 lab=col1}
C {lab_pin.sym} 300 2520 0 0 {name=l129 lab=col1}
C {lab_pin.sym} 340 2490 0 1 {name=l130 lab=VPP}
C {lab_pin.sym} 340 2520 0 1 {name=l131 lab=VPP}
T {W 8 L 2: close to its threshold, so Q1 keeps out of saturation at 2.2 V (Vbc at most 0.15 V)} 280 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2520 0 0 {name=CS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 2490 0 1 {name=l132 lab=col1}
C {lab_pin.sym} 640 2550 0 1 {name=l133 lab=VPP}
T {12 x 12 um, about 0.3 pF: holds MM3 off until the slower col2 has settled} 600 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 2520 0 0 {name=MM3
L=2
W=8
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
C {lab_pin.sym} 980 2550 0 1 {name=l134 lab=compare}
C {lab_pin.sym} 940 2520 0 0 {name=l135 lab=col1}
C {lab_pin.sym} 980 2490 0 1 {name=l136 lab=VPP}
C {lab_pin.sym} 980 2520 0 1 {name=l137 lab=VPP}
T {copy of Q1 onto compare, 1:1} 920 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2800 0 0 {name=MM2
L=2
W=8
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
C {lab_pin.sym} 20 2830 0 1 {name=l138 lab=col2}
C {lab_pin.sym} -20 2800 0 0 {name=l139 lab=col2}
C {lab_pin.sym} 20 2770 0 1 {name=l140 lab=VPP}
C {lab_pin.sym} 20 2800 0 1 {name=l141 lab=VPP}
T {as MM1, for Q2} -40 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 2800 0 0 {name=MM4
L=2
W=8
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
C {lab_pin.sym} 340 2830 0 1 {name=l142 lab=q2_copy}
C {lab_pin.sym} 300 2800 0 0 {name=l143 lab=col2}
C {lab_pin.sym} 340 2770 0 1 {name=l144 lab=VPP}
C {lab_pin.sym} 340 2800 0 1 {name=l145 lab=VPP}
T {copy of Q2, 1:1} 280 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2800 0 0 {name=MN1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 660 2770 0 1 {name=l146 lab=q2_copy}
C {lab_pin.sym} 620 2800 0 0 {name=l147 lab=q2_copy}
C {lab_pin.sym} 660 2830 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 660 2800 0 1 {name=l149 lab=VSS}
T {turns the copy of Q2 down} 600 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 2800 0 0 {name=MN2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 2770 0 1 {name=l150 lab=compare}
C {lab_pin.sym} 940 2800 0 0 {name=l151 lab=q2_copy}
C {lab_pin.sym} 980 2830 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 980 2800 0 1 {name=l153 lab=VSS}
T {sinks the copy of Q2 from compare} 920 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3080 0 0 {name=MK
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
C {lab_pin.sym} 20 3050 0 1 {name=l154 lab=compare}
C {lab_pin.sym} -20 3080 0 0 {name=l155 lab=en_bar}
C {lab_pin.sym} 20 3110 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 20 3080 0 1 {name=l157 lab=VSS}
T {holds compare low while EN is low} -40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 3080 0 0 {name=MO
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
C {lab_pin.sym} 340 3050 0 1 {name=l158 lab=ok_bar}
C {lab_pin.sym} 300 3080 0 0 {name=l159 lab=compare}
C {lab_pin.sym} 340 3110 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 340 3080 0 1 {name=l161 lab=VSS}
T {thick oxide: its gate sees VPP} 280 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 3080 0 0 {name=MZ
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
C {lab_pin.sym} 660 3110 0 1 {name=l162 lab=ok_bar}
C {lab_pin.sym} 620 3080 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 660 3050 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 660 3080 0 1 {name=l165 lab=VDD}
T {weak pull-up, about 1 uA, which MO overpowers; draws only while VPP is detected} 600 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 3080 0 0 {name=MA1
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
C {lab_pin.sym} 980 3110 0 1 {name=l166 lab=nor_mid}
C {lab_pin.sym} 940 3080 0 0 {name=l167 lab=ok_bar}
C {lab_pin.sym} 980 3050 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 980 3080 0 1 {name=l169 lab=VDD}
T {NOR of ok_bar and en_bar} 920 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MA2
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
C {lab_pin.sym} 20 3390 0 1 {name=l170 lab=VPP_OK}
C {lab_pin.sym} -20 3360 0 0 {name=l171 lab=en_bar}
C {lab_pin.sym} 20 3330 0 1 {name=l172 lab=nor_mid}
C {lab_pin.sym} 20 3360 0 1 {name=l173 lab=VDD}
T {as MA1} -40 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 3360 0 0 {name=MA3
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
C {lab_pin.sym} 340 3330 0 1 {name=l174 lab=VPP_OK}
C {lab_pin.sym} 300 3360 0 0 {name=l175 lab=ok_bar}
C {lab_pin.sym} 340 3390 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 340 3360 0 1 {name=l177 lab=VSS}
T {as MA1} 280 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3360 0 0 {name=MA4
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
C {lab_pin.sym} 660 3330 0 1 {name=l178 lab=VPP_OK}
C {lab_pin.sym} 620 3360 0 0 {name=l179 lab=en_bar}
C {lab_pin.sym} 660 3390 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 660 3360 0 1 {name=l181 lab=VSS}
T {VPP_OK low while EN is low} 600 3420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VPP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VPP_OK}
