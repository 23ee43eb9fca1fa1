v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=PDB}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCLAMP}
T {Typed out by gen_fuse_bias.py} -400 -600 0 0 0.2 0.2 {}
T {Beta multiplier} -400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3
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
C {lab_pin.sym} 20 -270 0 1 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {LVT, L 2: fits 1.62 V at ss_cold, low supply pull} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4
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
C {lab_pin.sym} 320 -270 0 1 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {same as M3} 340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l28 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {unit finger 5 um L 1} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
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
C {lab_pin.sym} 320 -30 0 1 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 30 0 1 {name=l33 sig_type=std_logic lab=NR}
C {lab_pin.sym} 280 0 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {K = 4 unit fingers} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R1
W=0.69
L=13.32
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l38 sig_type=std_logic lab=NR}
C {lab_pin.sym} 300 280 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {about 11 uA at tt, 8 to 15 uA over corners} 340 190 0 0 0.2 0.2 {}
T {Clamp voltage} 600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=M5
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
C {lab_pin.sym} 720 -270 0 1 {name=l44 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 720 -330 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l46 sig_type=std_logic lab=PB}
C {lab_pin.sym} 720 -300 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {3x core current: slews 5 pF in about 0.1 us} 740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6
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
C {lab_pin.sym} 720 -30 0 1 {name=l50 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 720 30 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l52 sig_type=std_logic lab=CG}
C {lab_pin.sym} 720 0 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {clamp replica, L 1 and 5 um fingers, about 0.8 uA/um} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -150 0 0 {name=R2
W=0.69
L=107.16
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -180 0 1 {name=l56 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 1000 -120 0 1 {name=l57 sig_type=std_logic lab=CG}
C {lab_pin.sym} 980 -150 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Vgs multiplier top: adds 0.51 Vgs, which cancels the rise of Vtrip with temperature and current} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=R3
W=0.69
L=211.19
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 120 0 1 {name=l61 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1000 180 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {Vgs multiplier bottom} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=35.5 L=35.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l66 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 1300 30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C2 model=cap_mim_m3_1 W=35.5 L=35.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 1 {name=l69 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 1450 30 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {2 x 2.5 pF, top plate on VCLAMP: holds VCLAMP against the clamp kick} 1300 -100 0 0 0.2 0.2 {}
T {Start-up} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M7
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
C {lab_pin.sym} 20 680 0 1 {name=l74 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 620 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l76 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 650 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {long: about 1 uA pull-up, off in power-down} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8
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
C {lab_pin.sym} 20 870 0 1 {name=l80 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 930 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l82 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 900 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {detects bias running} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M9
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
C {lab_pin.sym} 320 870 0 1 {name=l86 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 930 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l88 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 900 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {injector} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M10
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
C {lab_pin.sym} 620 870 0 1 {name=l92 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 930 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l94 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 900 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {disables the injector in power-down} 640 840 0 0 0.2 0.2 {}
T {Power-down} 900 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 650 0 0 {name=M11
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
C {lab_pin.sym} 920 680 0 1 {name=l99 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 620 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 650 0 0 {name=l101 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 920 650 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {mirror gate to VDD, L 0.35 since L 0.15 leaks 0.2 uA at ff_hot} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M12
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
C {lab_pin.sym} 1220 870 0 1 {name=l105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 930 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l107 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 900 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {NMOS gate to VSS} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M13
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
C {lab_pin.sym} 920 870 0 1 {name=l111 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 920 930 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l113 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 900 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {VCLAMP to VSS} 940 840 0 0 0.2 0.2 {}
T {Wire load estimates} 1500 500 0 0 0.2 0.2 {}
C {capa.sym} 1500 650 0 0 {name=C3
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1500 620 0 1 {name=l118 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1500 680 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} 1650 650 0 0 {name=C4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1650 620 0 1 {name=l121 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1650 680 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 1800 650 0 0 {name=C5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1800 620 0 1 {name=l124 sig_type=std_logic lab=CG}
C {lab_pin.sym} 1800 680 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {capa.sym} 1950 650 0 0 {name=C6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1950 620 0 1 {name=l127 sig_type=std_logic lab=X}
C {lab_pin.sym} 1950 680 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 650 0 0 {name=C7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 620 0 1 {name=l130 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2100 680 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {estimates, 2 fF per 10 um} 1500 720 0 0 0.2 0.2 {}
