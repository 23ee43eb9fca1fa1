snap internal
cellname rename (UNNAMED) fuse_buf
load fuse_buf

source mag/layout_procs.tcl
source mag/cell_procs.tcl

# FRAME
# Same height as fuse_latch, so the two abut in one row. Device implants keep 0.19 um from the side
# edges, half the implant spacing.
set cell(row1) 2.8
row_frame 4.6 8.2

# DEVICES
# Row 1 carries A and Y, row 2 carries YB. M3 and M4 are each drawn as two single fingers.
column 0.8 {nfet_01v8 xm2 1 0.15 VSS {A 1} {YB 2}} {pfet_01v8 xm1 2 0.35 VDD {A 1} {YB 2}}
column 2.3 {nfet_01v8 xm4a 1.5 0.15 VSS {YB 2} {Y 1}} {pfet_01v8 xm3a 3 0.35 VDD {YB 2} {Y 1}}
column 3.8 {nfet_01v8 xm4b 1.5 0.15 VSS {YB 2} {Y 1}} {pfet_01v8 xm3b 3 0.35 VDD {YB 2} {Y 1}}

# PORTS
port_label VDD metal1 2.3 [expr {$cell(height) - 0.24}]
port_label VSS metal1 2.3 0.24
row_port A 1 left
row_port Y 1 right
row_port YB 2 right
row_tracks

finish_cell fuse_buf
quit -noprompt
