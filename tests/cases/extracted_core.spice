* fuse_read, extracted by Magic
* Cut down from a real extraction: nets between series poly units are unnamed (net_*), transistors
* come finger by finger in both orientations, and only the nets matched to the schematic keep names.
.subckt fuse_read VDD VSS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 TAP_LO TAP_NOM TAP_HI PD SRST STROBE DOUT
X0 VSS xbias_cg vclamp VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X1 vclamp xbias_cg VSS VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X2 net_143_84_73_13 vclamp VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X3 net_143_84_73_13 net_147_35_45_71 VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X4 net_150_86_73_13 net_147_35_45_71 VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X5 net_150_86_73_13 xbias_cg VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X6 net_142_67_73_13 xbias_cg VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X7 net_142_67_73_13 VSS VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X8 xbias_pb xbias_nb xbias_nr VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X9 xbias_nr xbias_nb xbias_pb VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X10 VSS xbias_nb xbias_nb VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X11 VSS xbias_nr VSS sky130_fd_pr__res_high_po_0p69 l=13.32
X12 VDD xbias_pb xbias_nb VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X13 xbias_pb xbias_pb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X14 vclamp xbias_pb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X15 VSS pd_buf vclamp VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X16 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=13.32
X17 vclamp VSS sky130_fd_pr__cap_mim_m3_1 l=35.5 w=35.5
X18 xsense_mg xsense_mg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4.5
X19 VDD xsense_mg xsense_mg VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4.5
X20 out xsense_mg VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4.5
X21 VDD xsense_mg out VDD sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4.5
X22 xsense_mg vclamp rl VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X23 rl vclamp xsense_mg VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X24 out vclamp sl VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X25 sl vclamp out VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X26 VSS srst_buf out VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X27 out pd_buf VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X28 xsense_mg pd_bar VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=1
X30 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=0 ps=0 w=10 l=4.5
X31 FUSE0 sel0_buf sl VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X32 sl sel0_buf FUSE0 VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X33 FUSE1 sel1_buf sl VSS sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X34 tnom tap_nom_buf rl VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X35 rl tap_nom_buf tnom VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X36 tlo tap_lo_buf rl VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X37 net_151_13_29_95 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X38 net_151_13_29_95 net_77_87_29_95 VSS sky130_fd_pr__res_high_po_2p85 l=3
X39 net_77_87_29_95 tlo VSS sky130_fd_pr__res_high_po_2p85 l=3
X40 net_74_54_29_95 tlo VSS sky130_fd_pr__res_high_po_2p85 l=3
X41 net_74_54_29_95 tnom VSS sky130_fd_pr__res_high_po_2p85 l=3
X42 net_71_21_29_95 tnom VSS sky130_fd_pr__res_high_po_2p85 l=3
X43 net_71_21_29_95 thi VSS sky130_fd_pr__res_high_po_2p85 l=3
X44 net_4_61_29_95 sl VSS sky130_fd_pr__res_high_po_2p85 l=3
X45 net_4_61_29_95 net_14_6_24_95 VSS sky130_fd_pr__res_high_po_2p85 l=3
X46 net_147_8_29_95 net_14_6_24_95 VSS sky130_fd_pr__res_high_po_2p85 l=3
X47 net_147_8_29_95 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X48 net_7_94_29_95 rl VSS sky130_fd_pr__res_high_po_2p85 l=3
X49 net_7_94_29_95 net_11_27_24_95 VSS sky130_fd_pr__res_high_po_2p85 l=3
X50 net_21_26_29_95 net_11_27_24_95 VSS sky130_fd_pr__res_high_po_2p85 l=3
X51 net_21_26_29_95 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X52 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X53 pd_buf pd_bar VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.35
X54 pd_bar PD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X55 xschmitt_mid_n out VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X56 out_n out xschmitt_mid_n VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 sl VSS 31.2f
C1 net_7_94_29_95 VSS 0.41f
.ends fuse_read
