* Sense stage in the core, drawn as extraction leaves it: mirror pieces in both orientations and a dummy
.subckt fuse_sense vdd vss vclamp sl rl srst pd pdb out
x1 mg mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3
x2 vdd mg mg vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3
x3 out mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3
x5 vdd mg out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3
x4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3
x6 out vclamp sl vss sky130_fd_pr__nfet_01v8 w=5 l=1
x7 rl vclamp mg vss sky130_fd_pr__nfet_01v8 w=5 l=1
x8 out srst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
x9 vdd pdb mg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35
.ends

.subckt fuse_read vdd vss srst pd pdb
xsense vdd vss vclamp sl rl srst pd pdb out fuse_sense
.ends

xdut vdda 0 srst pd pdb fuse_read
