v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by gen_sense_cells.py} -400 -480 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=TLO}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=TNOM}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=THI}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=SL}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=RL}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 2 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 30 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 0 0 0 {name=R2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -30 2 0 {name=l10 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 100 30 2 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=R3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 2 0 {name=l13 sig_type=std_logic lab=N3}
C {lab_pin.sym} 200 30 2 0 {name=l14 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 0 0 0 {name=R4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 2 0 {name=l16 sig_type=std_logic lab=TNOM}
C {lab_pin.sym} 300 30 2 0 {name=l17 sig_type=std_logic lab=N3}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=R5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 2 0 {name=l19 sig_type=std_logic lab=N5}
C {lab_pin.sym} 400 30 2 0 {name=l20 sig_type=std_logic lab=TNOM}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 0 0 0 {name=R6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 2 0 {name=l22 sig_type=std_logic lab=N6}
C {lab_pin.sym} 500 30 2 0 {name=l23 sig_type=std_logic lab=N5}
C {lab_pin.sym} 480 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=R7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 2 0 {name=l25 sig_type=std_logic lab=THI}
C {lab_pin.sym} 600 30 2 0 {name=l26 sig_type=std_logic lab=N6}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {7 units of 2.85 x 3.0 um: TNOM at 1.94 kOhm at tt, taps at 2, 4 and 7 units} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RS1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 2 0 {name=l28 sig_type=std_logic lab=SL}
C {lab_pin.sym} 0 230 2 0 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 200 0 0 {name=RS2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 170 2 0 {name=l31 sig_type=std_logic lab=S1}
C {lab_pin.sym} 100 230 2 0 {name=l32 sig_type=std_logic lab=S2}
C {lab_pin.sym} 80 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 200 0 0 {name=RS3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 2 0 {name=l34 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 230 2 0 {name=l35 sig_type=std_logic lab=S3}
C {lab_pin.sym} 180 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 200 0 0 {name=RS4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 170 2 0 {name=l37 sig_type=std_logic lab=S3}
C {lab_pin.sym} 300 230 2 0 {name=l38 sig_type=std_logic lab=S4}
C {lab_pin.sym} 280 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 200 0 0 {name=RS5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 2 0 {name=l40 sig_type=std_logic lab=S4}
C {lab_pin.sym} 400 230 2 0 {name=l41 sig_type=std_logic lab=S5}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 200 0 0 {name=RS6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 170 2 0 {name=l43 sig_type=std_logic lab=S5}
C {lab_pin.sym} 500 230 2 0 {name=l44 sig_type=std_logic lab=S6}
C {lab_pin.sym} 480 200 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=RS7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 2 0 {name=l46 sig_type=std_logic lab=S6}
C {lab_pin.sym} 600 230 2 0 {name=l47 sig_type=std_logic lab=S7}
C {lab_pin.sym} 580 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 200 0 0 {name=RS8
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 170 2 0 {name=l49 sig_type=std_logic lab=S7}
C {lab_pin.sym} 700 230 2 0 {name=l50 sig_type=std_logic lab=S8}
C {lab_pin.sym} 680 200 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 200 0 0 {name=RS9
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 170 2 0 {name=l52 sig_type=std_logic lab=S8}
C {lab_pin.sym} 800 230 2 0 {name=l53 sig_type=std_logic lab=S9}
C {lab_pin.sym} 780 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 200 0 0 {name=RS10
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 170 2 0 {name=l55 sig_type=std_logic lab=S9}
C {lab_pin.sym} 900 230 2 0 {name=l56 sig_type=std_logic lab=S10}
C {lab_pin.sym} 880 200 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 200 0 0 {name=RS11
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 170 2 0 {name=l58 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1000 230 2 0 {name=l59 sig_type=std_logic lab=S11}
C {lab_pin.sym} 980 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 200 0 0 {name=RS12
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 170 2 0 {name=l61 sig_type=std_logic lab=S11}
C {lab_pin.sym} 1100 230 2 0 {name=l62 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1080 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 200 0 0 {name=RS13
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 2 0 {name=l64 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1200 230 2 0 {name=l65 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 200 0 0 {name=RS14
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 170 2 0 {name=l67 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1300 230 2 0 {name=l68 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1280 200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 200 0 0 {name=RS15
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 170 2 0 {name=l70 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1400 230 2 0 {name=l71 sig_type=std_logic lab=S15}
C {lab_pin.sym} 1380 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 200 0 0 {name=RS16
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 170 2 0 {name=l73 sig_type=std_logic lab=S15}
C {lab_pin.sym} 1500 230 2 0 {name=l74 sig_type=std_logic lab=S16}
C {lab_pin.sym} 1480 200 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 200 0 0 {name=RS17
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 170 2 0 {name=l76 sig_type=std_logic lab=S16}
C {lab_pin.sym} 1600 230 2 0 {name=l77 sig_type=std_logic lab=S17}
C {lab_pin.sym} 1580 200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 200 0 0 {name=RS18
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 170 2 0 {name=l79 sig_type=std_logic lab=S17}
C {lab_pin.sym} 1700 230 2 0 {name=l80 sig_type=std_logic lab=S18}
C {lab_pin.sym} 1680 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 200 0 0 {name=RS19
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 170 2 0 {name=l82 sig_type=std_logic lab=S18}
C {lab_pin.sym} 1800 230 2 0 {name=l83 sig_type=std_logic lab=S19}
C {lab_pin.sym} 1780 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 200 0 0 {name=RS20
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 170 2 0 {name=l85 sig_type=std_logic lab=S19}
C {lab_pin.sym} 1900 230 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {SL shunt: 20 units (9.7 kOhm), matched to the other shunt} 0 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 400 0 0 {name=RQ1
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 2 0 {name=l88 sig_type=std_logic lab=RL}
C {lab_pin.sym} 0 430 2 0 {name=l89 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 400 0 0 {name=RQ2
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 370 2 0 {name=l91 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 100 430 2 0 {name=l92 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 80 400 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 400 0 0 {name=RQ3
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 2 0 {name=l94 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 200 430 2 0 {name=l95 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 180 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 400 0 0 {name=RQ4
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 370 2 0 {name=l97 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 300 430 2 0 {name=l98 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 280 400 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 400 0 0 {name=RQ5
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 2 0 {name=l100 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 400 430 2 0 {name=l101 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 380 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 400 0 0 {name=RQ6
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 370 2 0 {name=l103 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 500 430 2 0 {name=l104 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 480 400 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 400 0 0 {name=RQ7
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 2 0 {name=l106 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 600 430 2 0 {name=l107 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 580 400 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 400 0 0 {name=RQ8
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 370 2 0 {name=l109 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 700 430 2 0 {name=l110 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 680 400 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 400 0 0 {name=RQ9
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 370 2 0 {name=l112 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 800 430 2 0 {name=l113 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 780 400 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 400 0 0 {name=RQ10
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 370 2 0 {name=l115 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 900 430 2 0 {name=l116 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 880 400 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 400 0 0 {name=RQ11
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 2 0 {name=l118 sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1000 430 2 0 {name=l119 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 980 400 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 400 0 0 {name=RQ12
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 370 2 0 {name=l121 sig_type=std_logic lab=Q11}
C {lab_pin.sym} 1100 430 2 0 {name=l122 sig_type=std_logic lab=Q12}
C {lab_pin.sym} 1080 400 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 400 0 0 {name=RQ13
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 2 0 {name=l124 sig_type=std_logic lab=Q12}
C {lab_pin.sym} 1200 430 2 0 {name=l125 sig_type=std_logic lab=Q13}
C {lab_pin.sym} 1180 400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 400 0 0 {name=RQ14
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 370 2 0 {name=l127 sig_type=std_logic lab=Q13}
C {lab_pin.sym} 1300 430 2 0 {name=l128 sig_type=std_logic lab=Q14}
C {lab_pin.sym} 1280 400 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 400 0 0 {name=RQ15
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 370 2 0 {name=l130 sig_type=std_logic lab=Q14}
C {lab_pin.sym} 1400 430 2 0 {name=l131 sig_type=std_logic lab=Q15}
C {lab_pin.sym} 1380 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 400 0 0 {name=RQ16
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 370 2 0 {name=l133 sig_type=std_logic lab=Q15}
C {lab_pin.sym} 1500 430 2 0 {name=l134 sig_type=std_logic lab=Q16}
C {lab_pin.sym} 1480 400 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 400 0 0 {name=RQ17
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 370 2 0 {name=l136 sig_type=std_logic lab=Q16}
C {lab_pin.sym} 1600 430 2 0 {name=l137 sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1580 400 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 400 0 0 {name=RQ18
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 370 2 0 {name=l139 sig_type=std_logic lab=Q17}
C {lab_pin.sym} 1700 430 2 0 {name=l140 sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1680 400 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 400 0 0 {name=RQ19
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 370 2 0 {name=l142 sig_type=std_logic lab=Q18}
C {lab_pin.sym} 1800 430 2 0 {name=l143 sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1780 400 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 400 0 0 {name=RQ20
L=3.0
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 370 2 0 {name=l145 sig_type=std_logic lab=Q19}
C {lab_pin.sym} 1900 430 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 400 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {RL shunt: 20 units (9.7 kOhm), matched to the other shunt} 0 460 0 0 0.25 0.25 {}
T {Every unit is the same 2.85 um res_high_po with the same strap.} 0 700 0 0 0.25 0.25 {}
T {End dummies and the interleave of ladder and shunt units are placed in the layout.} 0 730 0 0 0.25 0.25 {}
