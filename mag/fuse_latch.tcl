snap internal
cellname rename (UNNAMED) fuse_latch
load fuse_latch

source mag/layout_procs.tcl
source mag/cell_procs.tcl

# FRAME
set cell(row1) 2.35
row_frame 9.8 8.2

# DEVICES
# Rows from the bottom: EN and store_b, ENB and out_b, EN to the port, DB, keep and DOUT, store.
# The two transmission gates take opposite enable phases on their NMOS, so EN runs on two rows joined
# through M1 and M2's gate line: the NMOS gate line of each must stay below the PMOS one.
column 0.7 {nfet_01v8 xm2 0.42 0.15 VSS {EN 1 3} {ENB 2}} {pfet_01v8 xm1 0.84 0.15 VDD {EN 1 3} {ENB 2}}
column 2.1 {nfet_01v8 xm3 0.42 0.15 {DB 4} {EN 1} {store 5}} {pfet_01v8 xm4 0.42 0.15 {DB 4} {ENB 2} {store 5}}
column 3.5 {nfet_01v8 xm9 0.42 0.15 {store 5} {ENB 2} {keep 4}} {pfet_01v8 xm10 0.42 0.15 {store 5} {EN 3} {keep 4}}
column 4.9 {nfet_01v8 xm6 0.42 0.15 VSS {store 5} {store_b 1}} {pfet_01v8 xm5 0.84 0.15 VDD {store 5} {store_b 1}}
column 6.3 {nfet_01v8 xm8 0.42 0.15 VSS {store_b 1} {keep 4}} {pfet_01v8 xm7 0.42 0.15 VDD {store_b 1} {keep 4}}
column 7.7 {nfet_01v8 xm12 0.42 0.15 VSS {store_b 1} {out_b 2}} {pfet_01v8 xm11 0.84 0.15 VDD {store_b 1} {out_b 2}}
column 9.1 {nfet_01v8 xm14 1 0.15 VSS {out_b 2} {DOUT 4}} {pfet_01v8 xm13 2 0.15 VDD {out_b 2} {DOUT 4}}

# PORTS
port_label VDD metal1 4.9 [expr {$cell(height) - 0.24}]
port_label VSS metal1 4.9 0.24
row_port DB 4 left
row_port EN 3 left
row_port DOUT 4 right
row_tracks

finish_cell fuse_latch
quit -noprompt
