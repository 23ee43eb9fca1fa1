* Leaves of fuse_read cut down to a few devices each, with the ports of the real cells.
* The bias carries R2 as a string of units and its replica in two fingers, as the drawn bias does.
.subckt fuse_buf VDD VSS A Y YB
X0 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35
X1 YB A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35
X3 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends fuse_buf

.subckt fuse_bias VDD VSS PD PDB VCLAMP
X0 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X3 PB NB NR VSS sky130_fd_pr__nfet_01v8 w=20 l=1
X4 VSS NR VSS sky130_fd_pr__res_high_po_0p69 l=13.32
X5 VCLAMP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2
X6 VCLAMP CG VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1
X7 VSS CG VCLAMP VSS sky130_fd_pr__nfet_01v8 w=15 l=1
X8 R2N1 VCLAMP VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X9 CG R2N1 VSS sky130_fd_pr__res_high_po_0p69 l=25.42
X10 VSS CG VSS sky130_fd_pr__res_high_po_0p69 l=50.84
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X12 VCLAMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X13 PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35
C0 CG VSS 1f
.ends fuse_bias

.subckt fuse_sense VDD VSS VCLAMP SL RL SRST PD PDB OUT
X0 MG MG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4.5
X1 VDD MG OUT VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4.5
X2 MG VCLAMP RL VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X3 OUT VCLAMP SL VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X4 OUT SRST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 VSS PD OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 VDD PDB MG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X8 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4.5
.ends fuse_sense

.subckt fuse_switch A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15
.ends fuse_switch

.subckt fuse_ladder VSS TLO TNOM THI SL RL
X0 VSS N1 VSS sky130_fd_pr__res_high_po_2p85 l=3
X1 N1 TLO VSS sky130_fd_pr__res_high_po_2p85 l=3
X2 TLO TNOM VSS sky130_fd_pr__res_high_po_2p85 l=3
X3 TNOM N3 VSS sky130_fd_pr__res_high_po_2p85 l=3
X4 N3 THI VSS sky130_fd_pr__res_high_po_2p85 l=3
X5 SL S1 VSS sky130_fd_pr__res_high_po_2p85 l=3
X6 S1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X7 RL Q1 VSS sky130_fd_pr__res_high_po_2p85 l=3
X8 Q1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X9 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
C0 N1 VSS 0.5f
.ends fuse_ladder

.subckt fuse_schmitt VDD VSS IN OUTB
X0 OUTB IN MID_N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 MID_N IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VDD OUTB MID_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X3 OUTB IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends fuse_schmitt

.subckt fuse_latch VDD VSS DB EN DOUT
X0 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 DB EN STORE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 DOUT STORE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 DOUT STORE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 STORE VSS 1f
.ends fuse_latch
