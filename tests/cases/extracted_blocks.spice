* Hand-written in the form of a flattened extraction: renumbered devices, a mirror drawn as
* fingers of both orientations, dummies, and a three-unit chain with a tap and a dummy unit.
.subckt mirror VDD VSS A B
X0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X1 A A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X2 VDD A A VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X3 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X4 VDD A B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=3
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5u l=1u
X6 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=2
C0 A VSS 2.1f
.ends
.subckt chain VSS TOP TAP
X0 net_1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
X1 net_1 TAP VSS sky130_fd_pr__res_high_po_2p85 l=3
X2 TAP TOP VSS sky130_fd_pr__res_high_po_2p85 l=3
X3 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3
C1 net_1 VSS 0.5f
.ends
