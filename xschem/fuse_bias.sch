v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_bias.py} -400 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3
L=2
W=10
nf=2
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {LVT, L 2: fits 1.62 V at ss_cold, low supply pull} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M4
L=2
W=10
nf=2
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
C {lab_pin.sym} 340 30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {same as M3} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M1
L=1
W=5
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
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {unit finger 5 um L 1} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M2
L=1
W=20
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
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=NR}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {K = 4 unit fingers} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 280 0 0 {name=R1
L=13.32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 250 0 1 {name=l17 lab=NR}
C {lab_pin.sym} 0 310 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 280 0 0 {name=l19 lab=VSS}
T {about 11 uA at tt, 8 to 15 uA over corners; the drawn 0.69 um model} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 280 0 0 {name=M5
L=2
W=30
nf=6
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
C {lab_pin.sym} 340 310 0 1 {name=l20 lab=VCLAMP}
C {lab_pin.sym} 300 280 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 340 250 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 340 280 0 1 {name=l23 lab=VDD}
T {3x core current: slews 5 pF in about 0.1 us} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M6
L=1
W=30
nf=6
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
C {lab_pin.sym} 660 250 0 1 {name=l24 lab=VCLAMP}
C {lab_pin.sym} 620 280 0 0 {name=l25 lab=CG}
C {lab_pin.sym} 660 310 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 660 280 0 1 {name=l27 lab=VSS}
T {clamp replica, L 1 and 5 um fingers, about 0.8 uA/um} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 280 0 0 {name=R2A
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 250 0 1 {name=l28 lab=VCLAMP}
C {lab_pin.sym} 960 310 0 1 {name=l29 lab=R2N1}
C {lab_pin.sym} 940 280 0 0 {name=l30 lab=VSS}
T {Vgs multiplier top, 4 units: adds 0.5 Vgs, which cancels the rise of Vtrip with temperature and current} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 560 0 0 {name=R2B
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l31 lab=R2N1}
C {lab_pin.sym} 0 590 0 1 {name=l32 lab=R2N2}
C {lab_pin.sym} -20 560 0 0 {name=l33 lab=VSS}
T {as R2A} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 560 0 0 {name=R2C
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 530 0 1 {name=l34 lab=R2N2}
C {lab_pin.sym} 320 590 0 1 {name=l35 lab=R2N3}
C {lab_pin.sym} 300 560 0 0 {name=l36 lab=VSS}
T {as R2A} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 560 0 0 {name=R2D
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 530 0 1 {name=l37 lab=R2N3}
C {lab_pin.sym} 640 590 0 1 {name=l38 lab=CG}
C {lab_pin.sym} 620 560 0 0 {name=l39 lab=VSS}
T {as R2A} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 560 0 0 {name=R3A
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 530 0 1 {name=l40 lab=CG}
C {lab_pin.sym} 960 590 0 1 {name=l41 lab=R3N1}
C {lab_pin.sym} 940 560 0 0 {name=l42 lab=VSS}
T {Vgs multiplier bottom, 8 units of the R2 unit, so the ratio holds} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 840 0 0 {name=R3B
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l43 lab=R3N1}
C {lab_pin.sym} 0 870 0 1 {name=l44 lab=R3N2}
C {lab_pin.sym} -20 840 0 0 {name=l45 lab=VSS}
T {as R3A} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 840 0 0 {name=R3C
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 810 0 1 {name=l46 lab=R3N2}
C {lab_pin.sym} 320 870 0 1 {name=l47 lab=R3N3}
C {lab_pin.sym} 300 840 0 0 {name=l48 lab=VSS}
T {as R3A} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 840 0 0 {name=R3D
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l49 lab=R3N3}
C {lab_pin.sym} 640 870 0 1 {name=l50 lab=R3N4}
C {lab_pin.sym} 620 840 0 0 {name=l51 lab=VSS}
T {as R3A} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 840 0 0 {name=R3E
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 810 0 1 {name=l52 lab=R3N4}
C {lab_pin.sym} 960 870 0 1 {name=l53 lab=R3N5}
C {lab_pin.sym} 940 840 0 0 {name=l54 lab=VSS}
T {as R3A} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1120 0 0 {name=R3F
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l55 lab=R3N5}
C {lab_pin.sym} 0 1150 0 1 {name=l56 lab=R3N6}
C {lab_pin.sym} -20 1120 0 0 {name=l57 lab=VSS}
T {as R3A} -40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 1120 0 0 {name=R3G
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1090 0 1 {name=l58 lab=R3N6}
C {lab_pin.sym} 320 1150 0 1 {name=l59 lab=R3N7}
C {lab_pin.sym} 300 1120 0 0 {name=l60 lab=VSS}
T {as R3A} 280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 1120 0 0 {name=R3H
L=25.42
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1090 0 1 {name=l61 lab=R3N7}
C {lab_pin.sym} 640 1150 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 620 1120 0 0 {name=l63 lab=VSS}
T {as R3A} 600 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1120 0 0 {name=C1 model=cap_mim_m3_1 W=35.5 L=35.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1090 0 1 {name=l64 lab=VCLAMP}
C {lab_pin.sym} 960 1150 0 1 {name=l65 lab=VSS}
T {2.5 pF, top plate on VCLAMP: holds VCLAMP against the clamp kick} 920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C2 model=cap_mim_m3_1 W=35.5 L=35.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l66 lab=VCLAMP}
C {lab_pin.sym} 0 1430 0 1 {name=l67 lab=VSS}
T {as C1} -40 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=M7
L=15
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
C {lab_pin.sym} 340 1430 0 1 {name=l68 lab=X}
C {lab_pin.sym} 300 1400 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 340 1370 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 340 1400 0 1 {name=l71 lab=VDD}
T {long: about 1 uA pull-up, off in power-down} 280 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=M8
L=1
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
C {lab_pin.sym} 660 1370 0 1 {name=l72 lab=X}
C {lab_pin.sym} 620 1400 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 660 1430 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 660 1400 0 1 {name=l75 lab=VSS}
T {detects bias running} 600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1400 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1370 0 1 {name=l76 lab=PB}
C {lab_pin.sym} 940 1400 0 0 {name=l77 lab=X}
C {lab_pin.sym} 980 1430 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 980 1400 0 1 {name=l79 lab=VSS}
T {injector} 920 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M10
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
C {lab_pin.sym} 20 1650 0 1 {name=l80 lab=X}
C {lab_pin.sym} -20 1680 0 0 {name=l81 lab=PD}
C {lab_pin.sym} 20 1710 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l83 lab=VSS}
T {disables the injector in power-down} -40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1680 0 0 {name=M14
L=8
W=4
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
C {lab_pin.sym} 340 1650 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 300 1680 0 0 {name=l85 lab=X}
C {lab_pin.sym} 340 1710 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 340 1680 0 1 {name=l87 lab=VSS}
T {gate capacitor on X, 32 um2: holds X within 0.2 V of VSS against the PD edge, start-up still under 1 us} 280 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1680 0 0 {name=M11
L=0.35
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
C {lab_pin.sym} 660 1710 0 1 {name=l88 lab=PB}
C {lab_pin.sym} 620 1680 0 0 {name=l89 lab=PDB}
C {lab_pin.sym} 660 1650 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 660 1680 0 1 {name=l91 lab=VDD}
T {mirror gate to VDD, L 0.35 since L 0.15 leaks 0.2 uA at ff_hot} 600 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1680 0 0 {name=M12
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
C {lab_pin.sym} 980 1650 0 1 {name=l92 lab=NB}
C {lab_pin.sym} 940 1680 0 0 {name=l93 lab=PD}
C {lab_pin.sym} 980 1710 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 980 1680 0 1 {name=l95 lab=VSS}
T {NMOS gate to VSS} 920 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M13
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1930 0 1 {name=l96 lab=VCLAMP}
C {lab_pin.sym} -20 1960 0 0 {name=l97 lab=PD}
C {lab_pin.sym} 20 1990 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1960 0 1 {name=l99 lab=VSS}
T {VCLAMP to VSS} -40 2020 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PDB}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCLAMP}
