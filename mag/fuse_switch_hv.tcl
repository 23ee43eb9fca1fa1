snap internal
cellname rename (UNNAMED) fuse_switch_hv
load fuse_switch_hv

source mag/layout_procs.tcl
source mag/cell_procs.tcl

# DEVICE
# W 100 as ten 10 um fingers inside the generator's p-tap ring, the same device as the read switch of
# fuse_bit. The generator's bounding box is the cell's, with its lower-left corner on (0, 0); every
# shape below is given from the device's centre.
set cx 4.945
set cy 6.29
proc shape {layer x0 y0 x1 y1} {
    global cx cy
    rect $layer [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]
}
place_centered sky130_fd_pr__nfet_g5v0d10v5 xm1 {w 10 l 0.5 nf 10 guard 1 full_metal 1 viagb 100} $cx $cy

# SOURCE AND DRAIN
# Eleven columns at a 0.79 um pitch: the even ones are A, the odd ones B. Three metal2 tracks of each
# net cross the fingers, and each column meets the tracks of its net through a via on a column widened
# to 0.26 um. A's tracks leave on the left, B's on the right.
set track(A) {-3.75 -0.75 2.25}
set track(B) {-2.25 0.75 3.75}
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {($k - 5) * 0.79}]
    set net [expr {$k % 2 ? "B" : "A"}]
    foreach y $track($net) {
        shape metal1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
        shape via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    }
}
foreach y $track(A) {
    shape metal2 -4.945 [expr {$y - 0.4}] 4.2 [expr {$y + 0.4}]
}
foreach y $track(B) {
    shape metal2 -3.41 [expr {$y - 0.4}] 4.945 [expr {$y + 0.4}]
}
shape metal2 -4.945 -4.15 -3.6 2.65
shape metal2 4.4 -2.65 4.945 4.15

# GATE
# Every finger has a contact at each end. Both rows are joined on metal2, and the two rows meet on a
# metal1 spine between the ring and the first column, which no source or drain column crosses.
for {set j 0} {$j < 10} {incr j} {
    set x [expr {($j - 4.5) * 0.79}]
    foreach side {1 -1} {
        shape metal1 [expr {$x - 0.23}] [expr {$side * 5.16}] [expr {$x + 0.23}] [expr {$side * 5.53}]
        shape via1 [expr {$x - 0.13}] [expr {$side * 5.215}] [expr {$x + 0.13}] [expr {$side * 5.475}]
    }
}
shape metal2 -3.785 5.15 3.785 5.53
shape metal2 -3.785 -5.53 3.785 -5.15
shape metal1 -4.52 -5.53 -4.24 5.53
shape metal1 -4.52 5.16 -3.555 5.53
shape metal1 -4.52 -5.53 -3.555 -5.16
shape metal2 -0.3 5.15 0.3 6.29

# BODY
# The ring's lower side carries VSS on metal1 and metal2 along the bottom edge.
shape metal1 -4.6 -6.2 4.6 -5.75
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 1.1}]
    shape via1 [expr {$x - 0.13}] -6.105 [expr {$x + 0.13}] -5.845
}
shape metal2 -4.945 -6.29 4.945 -5.72

# PORTS
port_label A metal2 0.1 [expr {$cy - 0.75}]
port_label B metal2 [expr {2 * $cx - 0.1}] [expr {$cy + 0.75}]
port_label G metal2 $cx [expr {2 * $cy - 0.1}]
port_label VSS metal2 $cx 0.1

finish_cell fuse_switch_hv
quit -noprompt
