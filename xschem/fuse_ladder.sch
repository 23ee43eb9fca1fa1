v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_fuse_ladder.py} -400 -480 0 0 0.25 0.25 {}
T {Every unit is the same 2.85 um res_high_po with the same strap.} -400 -560 0 0 0.2 0.2 {}
T {End dummies and the interleave of ladder and shunt units are placed in the layout.} -400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {2.85 x 3 um unit, 485 Ohm: wide for a small body and head draw} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 0 0 0 {name=R2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=TLO}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VSS}
T {as R1} 280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 0 0 0 {name=R3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=N3}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=TLO}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=VSS}
T {as R1} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 0 0 0 {name=R4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -30 0 1 {name=l10 lab=TNOM}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=N3}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=VSS}
T {as R1} 920 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 0 0 0 {name=R5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=N5}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=TNOM}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=VSS}
T {as R1} 1240 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 0 0 0 {name=R6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l16 lab=N6}
C {lab_pin.sym} 1600 30 0 1 {name=l17 lab=N5}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VSS}
T {as R1} 1560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 0 0 0 {name=R7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 -30 0 1 {name=l19 lab=THI}
C {lab_pin.sym} 1920 30 0 1 {name=l20 lab=N6}
C {lab_pin.sym} 1900 0 0 0 {name=l21 lab=VSS}
T {as R1} 1880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2240 0 0 0 {name=RS1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l22 lab=SL}
C {lab_pin.sym} 2240 30 0 1 {name=l23 lab=S1}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VSS}
T {SL shunt, 20 units of the ladder unit} 2200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2560 0 0 0 {name=RS2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 -30 0 1 {name=l25 lab=S1}
C {lab_pin.sym} 2560 30 0 1 {name=l26 lab=S2}
C {lab_pin.sym} 2540 0 0 0 {name=l27 lab=VSS}
T {as R1} 2520 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 0 0 0 {name=RS3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 -30 0 1 {name=l28 lab=S2}
C {lab_pin.sym} 2880 30 0 1 {name=l29 lab=S3}
C {lab_pin.sym} 2860 0 0 0 {name=l30 lab=VSS}
T {as R1} 2840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 280 0 0 {name=RS4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 250 0 1 {name=l31 lab=S3}
C {lab_pin.sym} 0 310 0 1 {name=l32 lab=S4}
C {lab_pin.sym} -20 280 0 0 {name=l33 lab=VSS}
T {as R1} -40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 280 0 0 {name=RS5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 250 0 1 {name=l34 lab=S4}
C {lab_pin.sym} 320 310 0 1 {name=l35 lab=S5}
C {lab_pin.sym} 300 280 0 0 {name=l36 lab=VSS}
T {as R1} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 280 0 0 {name=RS6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 250 0 1 {name=l37 lab=S5}
C {lab_pin.sym} 640 310 0 1 {name=l38 lab=S6}
C {lab_pin.sym} 620 280 0 0 {name=l39 lab=VSS}
T {as R1} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 280 0 0 {name=RS7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 250 0 1 {name=l40 lab=S6}
C {lab_pin.sym} 960 310 0 1 {name=l41 lab=S7}
C {lab_pin.sym} 940 280 0 0 {name=l42 lab=VSS}
T {as R1} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 280 0 0 {name=RS8
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 250 0 1 {name=l43 lab=S7}
C {lab_pin.sym} 1280 310 0 1 {name=l44 lab=S8}
C {lab_pin.sym} 1260 280 0 0 {name=l45 lab=VSS}
T {as R1} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 280 0 0 {name=RS9
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 250 0 1 {name=l46 lab=S8}
C {lab_pin.sym} 1600 310 0 1 {name=l47 lab=S9}
C {lab_pin.sym} 1580 280 0 0 {name=l48 lab=VSS}
T {as R1} 1560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 280 0 0 {name=RS10
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 250 0 1 {name=l49 lab=S9}
C {lab_pin.sym} 1920 310 0 1 {name=l50 lab=S10}
C {lab_pin.sym} 1900 280 0 0 {name=l51 lab=VSS}
T {as R1} 1880 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2240 280 0 0 {name=RS11
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 250 0 1 {name=l52 lab=S10}
C {lab_pin.sym} 2240 310 0 1 {name=l53 lab=S11}
C {lab_pin.sym} 2220 280 0 0 {name=l54 lab=VSS}
T {as R1} 2200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2560 280 0 0 {name=RS12
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 250 0 1 {name=l55 lab=S11}
C {lab_pin.sym} 2560 310 0 1 {name=l56 lab=S12}
C {lab_pin.sym} 2540 280 0 0 {name=l57 lab=VSS}
T {as R1} 2520 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 280 0 0 {name=RS13
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 250 0 1 {name=l58 lab=S12}
C {lab_pin.sym} 2880 310 0 1 {name=l59 lab=S13}
C {lab_pin.sym} 2860 280 0 0 {name=l60 lab=VSS}
T {as R1} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 560 0 0 {name=RS14
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l61 lab=S13}
C {lab_pin.sym} 0 590 0 1 {name=l62 lab=S14}
C {lab_pin.sym} -20 560 0 0 {name=l63 lab=VSS}
T {as R1} -40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 560 0 0 {name=RS15
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 530 0 1 {name=l64 lab=S14}
C {lab_pin.sym} 320 590 0 1 {name=l65 lab=S15}
C {lab_pin.sym} 300 560 0 0 {name=l66 lab=VSS}
T {as R1} 280 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 560 0 0 {name=RS16
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 530 0 1 {name=l67 lab=S15}
C {lab_pin.sym} 640 590 0 1 {name=l68 lab=S16}
C {lab_pin.sym} 620 560 0 0 {name=l69 lab=VSS}
T {as R1} 600 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 560 0 0 {name=RS17
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 530 0 1 {name=l70 lab=S16}
C {lab_pin.sym} 960 590 0 1 {name=l71 lab=S17}
C {lab_pin.sym} 940 560 0 0 {name=l72 lab=VSS}
T {as R1} 920 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 560 0 0 {name=RS18
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 530 0 1 {name=l73 lab=S17}
C {lab_pin.sym} 1280 590 0 1 {name=l74 lab=S18}
C {lab_pin.sym} 1260 560 0 0 {name=l75 lab=VSS}
T {as R1} 1240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 560 0 0 {name=RS19
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 530 0 1 {name=l76 lab=S18}
C {lab_pin.sym} 1600 590 0 1 {name=l77 lab=S19}
C {lab_pin.sym} 1580 560 0 0 {name=l78 lab=VSS}
T {as R1} 1560 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 560 0 0 {name=RS20
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 530 0 1 {name=l79 lab=S19}
C {lab_pin.sym} 1920 590 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1900 560 0 0 {name=l81 lab=VSS}
T {as R1} 1880 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2240 560 0 0 {name=RQ1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 530 0 1 {name=l82 lab=RL}
C {lab_pin.sym} 2240 590 0 1 {name=l83 lab=Q1}
C {lab_pin.sym} 2220 560 0 0 {name=l84 lab=VSS}
T {RL shunt, 20 units of the ladder unit} 2200 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2560 560 0 0 {name=RQ2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 530 0 1 {name=l85 lab=Q1}
C {lab_pin.sym} 2560 590 0 1 {name=l86 lab=Q2}
C {lab_pin.sym} 2540 560 0 0 {name=l87 lab=VSS}
T {as R1} 2520 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 560 0 0 {name=RQ3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 530 0 1 {name=l88 lab=Q2}
C {lab_pin.sym} 2880 590 0 1 {name=l89 lab=Q3}
C {lab_pin.sym} 2860 560 0 0 {name=l90 lab=VSS}
T {as R1} 2840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 840 0 0 {name=RQ4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 810 0 1 {name=l91 lab=Q3}
C {lab_pin.sym} 0 870 0 1 {name=l92 lab=Q4}
C {lab_pin.sym} -20 840 0 0 {name=l93 lab=VSS}
T {as R1} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 840 0 0 {name=RQ5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 810 0 1 {name=l94 lab=Q4}
C {lab_pin.sym} 320 870 0 1 {name=l95 lab=Q5}
C {lab_pin.sym} 300 840 0 0 {name=l96 lab=VSS}
T {as R1} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 840 0 0 {name=RQ6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 810 0 1 {name=l97 lab=Q5}
C {lab_pin.sym} 640 870 0 1 {name=l98 lab=Q6}
C {lab_pin.sym} 620 840 0 0 {name=l99 lab=VSS}
T {as R1} 600 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 840 0 0 {name=RQ7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 810 0 1 {name=l100 lab=Q6}
C {lab_pin.sym} 960 870 0 1 {name=l101 lab=Q7}
C {lab_pin.sym} 940 840 0 0 {name=l102 lab=VSS}
T {as R1} 920 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 840 0 0 {name=RQ8
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 810 0 1 {name=l103 lab=Q7}
C {lab_pin.sym} 1280 870 0 1 {name=l104 lab=Q8}
C {lab_pin.sym} 1260 840 0 0 {name=l105 lab=VSS}
T {as R1} 1240 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 840 0 0 {name=RQ9
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 810 0 1 {name=l106 lab=Q8}
C {lab_pin.sym} 1600 870 0 1 {name=l107 lab=Q9}
C {lab_pin.sym} 1580 840 0 0 {name=l108 lab=VSS}
T {as R1} 1560 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 840 0 0 {name=RQ10
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 810 0 1 {name=l109 lab=Q9}
C {lab_pin.sym} 1920 870 0 1 {name=l110 lab=Q10}
C {lab_pin.sym} 1900 840 0 0 {name=l111 lab=VSS}
T {as R1} 1880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2240 840 0 0 {name=RQ11
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2240 810 0 1 {name=l112 lab=Q10}
C {lab_pin.sym} 2240 870 0 1 {name=l113 lab=Q11}
C {lab_pin.sym} 2220 840 0 0 {name=l114 lab=VSS}
T {as R1} 2200 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2560 840 0 0 {name=RQ12
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2560 810 0 1 {name=l115 lab=Q11}
C {lab_pin.sym} 2560 870 0 1 {name=l116 lab=Q12}
C {lab_pin.sym} 2540 840 0 0 {name=l117 lab=VSS}
T {as R1} 2520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2880 840 0 0 {name=RQ13
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2880 810 0 1 {name=l118 lab=Q12}
C {lab_pin.sym} 2880 870 0 1 {name=l119 lab=Q13}
C {lab_pin.sym} 2860 840 0 0 {name=l120 lab=VSS}
T {as R1} 2840 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1120 0 0 {name=RQ14
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l121 lab=Q13}
C {lab_pin.sym} 0 1150 0 1 {name=l122 lab=Q14}
C {lab_pin.sym} -20 1120 0 0 {name=l123 lab=VSS}
T {as R1} -40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 320 1120 0 0 {name=RQ15
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 1090 0 1 {name=l124 lab=Q14}
C {lab_pin.sym} 320 1150 0 1 {name=l125 lab=Q15}
C {lab_pin.sym} 300 1120 0 0 {name=l126 lab=VSS}
T {as R1} 280 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 640 1120 0 0 {name=RQ16
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 1090 0 1 {name=l127 lab=Q15}
C {lab_pin.sym} 640 1150 0 1 {name=l128 lab=Q16}
C {lab_pin.sym} 620 1120 0 0 {name=l129 lab=VSS}
T {as R1} 600 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 1120 0 0 {name=RQ17
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 1090 0 1 {name=l130 lab=Q16}
C {lab_pin.sym} 960 1150 0 1 {name=l131 lab=Q17}
C {lab_pin.sym} 940 1120 0 0 {name=l132 lab=VSS}
T {as R1} 920 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1280 1120 0 0 {name=RQ18
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 1090 0 1 {name=l133 lab=Q17}
C {lab_pin.sym} 1280 1150 0 1 {name=l134 lab=Q18}
C {lab_pin.sym} 1260 1120 0 0 {name=l135 lab=VSS}
T {as R1} 1240 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1120 0 0 {name=RQ19
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1090 0 1 {name=l136 lab=Q18}
C {lab_pin.sym} 1600 1150 0 1 {name=l137 lab=Q19}
C {lab_pin.sym} 1580 1120 0 0 {name=l138 lab=VSS}
T {as R1} 1560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1920 1120 0 0 {name=RQ20
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 1090 0 1 {name=l139 lab=Q19}
C {lab_pin.sym} 1920 1150 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1900 1120 0 0 {name=l141 lab=VSS}
T {as R1} 1880 1180 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=TLO}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=TNOM}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=THI}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=SL}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=RL}
