snap internal
cellname rename (UNNAMED) fuse_switch
load fuse_switch

source mag/layout_procs.tcl
source mag/cell_procs.tcl

# DEVICE
# W 30 as six 5 um fingers inside a p-tap ring. The ring's outer corner lands on (0, 0); every shape
# below is given from the device's centre.
set cx 2.275
set cy 3.55
proc shape {layer x0 y0 x1 y1} {
    global cx cy
    rect $layer [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]
}
place_centered sky130_fd_pr__nfet_01v8 xm1 {w 5 l 0.15 nf 6 guard 1 full_metal 1 viagb 100} $cx $cy

# SOURCE AND DRAIN
# Columns at a 0.48 um pitch: the even ones are A, the odd ones B. Each meets its metal2 track through
# a via on a column widened to 0.26 um.
set track(A) -1.2
set track(B) 1.2
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {($k - 3) * 0.48}]
    set net [expr {$k % 2 ? "B" : "A"}]
    set y $track($net)
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}
shape metal2 -2.275 [expr {$track(A) - 0.4}] 1.69 [expr {$track(A) + 0.4}]
shape metal2 -1.21 [expr {$track(B) - 0.4}] 2.275 [expr {$track(B) + 0.4}]

# GATE
# Contacts alternate between the ends of the fingers. Both rows are joined on metal1 round the
# right-hand side, inside the ring, and the top row is taken up over the ring to G.
shape metal1 -1.345 -2.89 1.95 -2.66
shape metal1 -0.865 2.66 1.95 2.89
shape metal1 1.72 -2.89 1.95 2.89
shape metal1 0.1 2.66 0.38 3.55
shape via1 0.11 3.14 0.37 3.46
shape metal2 0.05 3.1 0.43 3.55

# BODY
# The ring's lower side carries VSS on metal1 and metal2 along the bottom edge.
shape metal1 -2.2 -3.5 2.2 -3.1
foreach x {-1.5 -0.5 0.5 1.5} {
    shape via1 [expr {$x - 0.13}] -3.46 [expr {$x + 0.13}] -3.14
}
shape metal2 -2.275 -3.55 2.275 -3.1

# PORTS
port_label A metal2 0.1 [expr {$cy + $track(A)}]
port_label B metal2 [expr {2 * $cx - 0.1}] [expr {$cy + $track(B)}]
port_label G metal2 [expr {$cx + 0.24}] [expr {2 * $cy - 0.1}]
port_label VSS metal2 $cx 0.1

finish_cell fuse_switch
quit -noprompt
