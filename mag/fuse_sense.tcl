snap internal
cellname rename (UNNAMED) fuse_sense
load fuse_sense

source mag/layout_procs.tcl

# MIRROR
# M1 (A, diode, drain MG) and M2 (B, drain OUT): W 120 L 4.5 each as twelve 10 um fingers. Each row is
# one fourteen-finger device with a dummy finger at each end; fingers pair up into units A A B B B B A A
# A A B B over B B A A A A B B B B A A. The lower row is the upper one turned about the centre, so the
# common centroid holds on both axes although a row of six units can't be symmetric on its own. Every
# unit's sources (odd columns) are VDD.
set mirror_pitch 4.79       ;# finger pitch, L 4.5 plus two contact spacings
set mirror_rows {{19.0 {MG OUT OUT MG MG OUT}} {6.4 {OUT MG MG OUT OUT MG}}}
set mirror_ring 34.185      ;# outer edge of the n-tap ring's local interconnect
set mirror_ring_inner 34.015
set mirror_last 14          ;# outer column
set x7 36.68                ;# M7, right of the lower row's ring
set y7 9.8
set spine(MG) -1.6
set spine(OUT) 1.6
set spine(RL) -3.2
set spine(SL) 3.2
set spine(D4) 4.8

proc mcol {k} {
    global mirror_pitch
    return [expr {($k - 7) * $mirror_pitch}]
}

set index 0
foreach entry $mirror_rows {
    lassign $entry y drains
    incr index
    place_centered sky130_fd_pr__pfet_01v8_lvt xmirror$index {w 10 l 4.5 nf 14 guard 1 full_metal 1} 0 $y

    # tracks: MG above, VDD in the middle, OUT below
    # OUT is kept narrow and every track only as long as its columns and spine need, since the wiring on
    # OUT slows the margin-high strobe at ss_hot.
    set track(MG) [list [expr {$y + 2.8}] [expr {$y + 4.0}]]
    set track(VDD) [list [expr {$y - 0.6}] [expr {$y + 0.6}]]
    set track(OUT) [list [expr {$y - 3.7}] [expr {$y - 3.1}]]
    set reach(MG) [list [expr {[mcol 1] + $mirror_pitch / 2.0}] [expr {[mcol 12] + $mirror_pitch / 2.0}] $spine(MG)]
    if {$index == 2} {lappend reach(MG) $x7}
    set reach(VDD) [list [mcol 0] [mcol $mirror_last]]
    set reach(OUT) [list $spine(OUT)]
    for {set k 0} {$k <= $mirror_last} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $mirror_last} {
            set net VDD
        } else {
            set net [lindex $drains [expr {$k / 2 - 1}]]
        }
        lappend reach($net) [mcol $k]
        lassign $track($net) y0 y1
        cut via1 [mcol $k] [expr {($y0 + $y1) / 2.0}] 0.32 [expr {$y1 - $y0 - 0.2}]
    }
    foreach net {MG VDD OUT} {
        lassign $track($net) y0 y1
        rect metal2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] $y0 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}] $y1
    }

    # active gates joined on top, taken down to the MG track at the outer units
    rect metal1 [expr {[mcol 1] + 0.165}] [expr {$y + 5.205}] [expr {[mcol 13] - 0.165}] [expr {$y + 5.435}]
    foreach k {1 12} {
        set x [expr {[mcol $k] + $mirror_pitch / 2.0}]
        cut via1 $x [expr {$y + 5.32}] 0.32 0.32
        rect metal2 [expr {$x - 0.25}] [expr {$y + 3.9}] [expr {$x + 0.25}] [expr {$y + 5.48}]
    }

    # dummy gates to their outer columns, outer columns to the ring
    rect metal1 [expr {[mcol 0] - 0.115}] [expr {$y + 4.8}] [expr {[mcol 0] + 0.3}] [expr {$y + 5.435}]
    rect metal1 [expr {[mcol 14] - 0.3}] [expr {$y + 4.8}] [expr {[mcol 14] + 0.115}] [expr {$y + 5.435}]
    rect metal1 [expr {-$mirror_ring - 0.1}] [expr {$y - 0.3}] [expr {[mcol 0] + 0.115}] [expr {$y + 0.3}]
    rect metal1 [expr {[mcol 14] - 0.115}] [expr {$y - 0.3}] [expr {$mirror_ring + 0.1}] [expr {$y + 0.3}]
    rect mcon [expr {-$mirror_ring}] [expr {$y - 0.25}] [expr {-$mirror_ring_inner}] [expr {$y + 0.25}]
    rect mcon $mirror_ring_inner [expr {$y - 0.25}] $mirror_ring [expr {$y + 0.25}]
}

# the two VDD tracks
rect metal3 [expr {[mcol 7] - 0.4}] 6.4 [expr {[mcol 7] + 0.4}] 19.0
cut via2 [mcol 7] 6.4 0.6 0.6
cut via2 [mcol 7] 19.0 0.6 0.6

# CLAMPS
# M3 (A, MG to RL) and M4 (B, D4 to SL): W 40 L 1 each as four two-finger units of 5 um fingers, A B B A
# over B A A B with a shorted dummy finger at each row end. Outer columns are drains, the middle one the source.
set unit_x {-5.205 -1.735 1.735 5.205}
set dummy_x 8.03
set clamp_edge 9.3          ;# tap rails and their left joint
set clamp_y1 -3.5
set clamp_y2 [expr {$clamp_y1 - 7.0}]
set clamp_rows [list [list $clamp_y1 {A B B A}] [list $clamp_y2 {B A A B}]]
set drain(A) MG
set drain(B) D4
set source(A) RL
set source(B) SL
set x6 11.3
set y6 [expr {$clamp_y2 + 0.75}]
set x5 15.0
set y5 [expr {$clamp_y2 + 0.2}]
set y_reset [expr {$clamp_y1 + 0.2}]   ;# M9 and M10, their D4 columns on the upper row's D4 track
set x9 12.0
set x10 16.0
set x_inverter 21.0
set y11 -2.7                ;# M11's well 1.27 um clear of the mirror's
set y12 -5.7
set x_vdd 18.3

set index 0
foreach entry $clamp_rows {
    lassign $entry y pattern
    incr index
    set track(MG) [list [expr {$y + 1.5}] [expr {$y + 2.2}]]
    set track(D4) [list [expr {$y + 0.4}] [expr {$y + 1.1}]]
    set track(RL) [list [expr {$y - 1.1}] [expr {$y - 0.4}]]
    set track(SL) [list [expr {$y - 2.2}] [expr {$y - 1.5}]]
    foreach net {MG D4 RL SL} {
        set reach($net) [list $spine($net)]
    }
    if {$index == 1} {lappend reach(D4) [expr {$x10 + 0.48}]}

    for {set u 0} {$u < 4} {incr u} {
        set x [lindex $unit_x $u]
        set kind [lindex $pattern $u]
        place_centered sky130_fd_pr__nfet_01v8 xclamp${index}_$u {w 5 l 1 nf 2 guard 0 full_metal 1} $x $y
        foreach {net offsets} [list $drain($kind) {-1.29 1.29} $source($kind) {0}] {
            lassign $track($net) y0 y1
            foreach dx $offsets {
                cut via1 [expr {$x + $dx}] [expr {($y0 + $y1) / 2.0}] 0.32 0.5
                lappend reach($net) [expr {$x + $dx}]
            }
        }
    }
    foreach net {MG D4 RL SL} {
        lassign $track($net) y0 y1
        rect metal2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] $y0 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}] $y1
    }

    # gates joined on top and lifted to the VCLAMP track above the row
    rect metal1 [expr {[lindex $unit_x 0] - 1.125}] [expr {$y + 2.66}] [expr {[lindex $unit_x 3] + 1.125}] [expr {$y + 2.89}]
    cut via1 0 [expr {$y + 2.775}] 0.32 0.32
    rect metal2 -6.0 [expr {$y + 3.2}] 6.0 [expr {$y + 3.8}]
    rect metal2 -0.25 [expr {$y + 2.6}] 0.25 [expr {$y + 3.8}]

    # substrate tap rail under the row, with the dummies shorted onto it
    set rail_end [expr {$index == 2 ? $x5 + 2.0 : $clamp_edge}]
    rect psc -$clamp_edge [expr {$y - 3.7}] $rail_end [expr {$y - 3.25}]
    rect mcon [expr {0.2 - $clamp_edge}] [expr {$y - 3.57}] [expr {$rail_end - 0.2}] [expr {$y - 3.38}]
    rect metal1 -$clamp_edge [expr {$y - 3.75}] $rail_end [expr {$y - 3.2}]
    foreach x [list [expr {-$dummy_x}] $dummy_x] {
        place_centered sky130_fd_pr__nfet_01v8 xdummy${index}_[expr {$x > 0}] {w 5 l 1 nf 1 guard 0 full_metal 1} $x $y
        rect metal1 [expr {$x - 0.76}] [expr {$y - 3.5}] [expr {$x - 0.40}] [expr {$y - 2.4}]
        rect metal1 [expr {$x + 0.40}] [expr {$y - 3.5}] [expr {$x + 0.76}] [expr {$y - 2.4}]
    }
}

# rails joined at the left
rect metal1 [expr {-$clamp_edge - 0.5}] [expr {$clamp_y2 - 3.75}] -$clamp_edge [expr {$clamp_y1 - 3.2}]

# clamp spines: VCLAMP in the middle, RL and SL beside it
rect metal3 -0.3 [expr {$clamp_y2 + 3.2}] 0.3 [expr {$clamp_y1 + 3.8}]
foreach y [list $clamp_y1 $clamp_y2] {
    cut via2 0 [expr {$y + 3.5}] 0.5 0.5
    cut via2 $spine(RL) [expr {$y - 0.75}] 0.5 0.5
    cut via2 $spine(SL) [expr {$y - 1.85}] 0.5 0.5
}
foreach net {RL SL} {
    rect metal3 [expr {$spine($net) - 0.3}] [expr {$clamp_y2 - 4.5}] [expr {$spine($net) + 0.3}] $clamp_y1
}

# MG and OUT spines from the mirror rows down to the clamp rows
# Both run beside the VCLAMP spine, inside the span of every track they join, to add no track length.
# The OUT spine ends between the clamp rows, where the assembly takes OUT off on metal 4, and turns
# there on metal 2 towards M9, M5 and M6.
rect metal3 [expr {$spine(MG) - 0.3}] [expr {$clamp_y2 + 1.55}] [expr {$spine(MG) + 0.3}] 22.7
foreach y [list 22.4 9.8 [expr {$clamp_y1 + 1.85}] [expr {$clamp_y2 + 1.85}]] {cut via2 $spine(MG) $y 0.5 0.5}
set y_out_turn -6.2
rect metal3 [expr {$spine(OUT) - 0.3}] -7.45 [expr {$spine(OUT) + 0.3}] 15.9
foreach y [list 15.6 3.0 $y_out_turn] {cut via2 $spine(OUT) $y 0.5 0.5}

# D4 spine joining the clamp rows' M4 drains
rect metal3 [expr {$spine(D4) - 0.3}] [expr {$clamp_y2 + 0.45}] [expr {$spine(D4) + 0.3}] [expr {$clamp_y1 + 1.05}]
foreach y [list $clamp_y1 $clamp_y2] {cut via2 $spine(D4) [expr {$y + 0.75}] 0.5 0.5}

# one n-well under both mirror rows and M7, since separate wells would need 1.27 um between them
rect nwell [expr {-$mirror_ring - 0.18}] 0.305 [expr {$x7 + 1.155}] 25.095

# PULL DEVICES
# M7 pfet_01v8 (MG to VDD on PDB) sits on the MG track of the lower mirror row; its ring is tied to
# the mirror's ring. M6 and M5 sit on the OUT track of the lower clamp row.
place_centered sky130_fd_pr__pfet_01v8 xm7 {w 2 l 0.35 nf 1 guard 1 full_metal 1} $x7 $y7 ;# schematic size, L 0.35 against leakage into MG
cut via1 [expr {$x7 - 0.32}] $y7 0.32 0.6
rect metal1 [expr {$x7 + 0.205}] [expr {$y7 - 0.3}] [expr {$x7 + 1.04}] [expr {$y7 + 0.3}]
rect mcon [expr {$x7 + 0.805}] [expr {$y7 - 0.25}] [expr {$x7 + 0.975}] [expr {$y7 + 0.25}]
rect metal1 [expr {$mirror_ring - 0.235}] [expr {$y7 - 1.0}] [expr {$x7 - 0.74}] [expr {$y7 - 0.5}]
rect metal1 [expr {$x7 - 0.2}] [expr {$y7 - 1.5}] [expr {$x7 + 0.2}] [expr {$y7 - 1.205}]
rect mcon [expr {$mirror_ring - 0.17}] [expr {$y7 - 0.95}] $mirror_ring [expr {$y7 - 0.55}]
rect mcon [expr {$x7 - 0.975}] [expr {$y7 - 0.95}] [expr {$x7 - 0.805}] [expr {$y7 - 0.55}]
rect metal1 [expr {$x7 - 0.155}] [expr {$y7 + 1.205}] [expr {$x7 + 0.155}] [expr {$y7 + 2.5}]
cut via1 $x7 [expr {$y7 + 2.3}] 0.32 0.32
rect metal2 [expr {$x7 - 0.3}] [expr {$y7 + 2.1}] [expr {$x7 + 0.3}] [expr {$y7 + 2.9}]

place_centered sky130_fd_pr__nfet_01v8 xm6 {w 1 l 0.15 nf 1 guard 1 full_metal 1} $x6 $y6 ;# schematic size
cut via1 [expr {$x6 - 0.22}] $y6 0.32 0.32
rect metal1 [expr {$x6 + 0.105}] [expr {$y6 - 0.15}] [expr {$x6 + 0.94}] [expr {$y6 + 0.15}]
rect metal1 [expr {$x6 - 0.2}] [expr {$y6 - 0.95}] [expr {$x6 + 0.2}] [expr {$y6 - 0.66}]
rect mcon [expr {$x6 + 0.705}] [expr {$y6 - 0.15}] [expr {$x6 + 0.875}] [expr {$y6 + 0.15}]
rect metal1 [expr {$x6 - 0.145}] [expr {$y6 + 0.66}] [expr {$x6 + 0.145}] [expr {$y6 + 2.0}]
cut via1 $x6 [expr {$y6 + 1.8}] 0.32 0.32
rect metal2 [expr {$x6 - 0.3}] [expr {$y6 + 1.6}] [expr {$x6 + 0.3}] [expr {$y6 + 2.4}]
rect metal1 [expr {$x6 - 0.15}] [expr {$y6 - 4.5}] [expr {$x6 + 0.15}] [expr {$y6 - 1.14}]
rect mcon [expr {$x6 - 0.09}] [expr {$y6 - 1.37}] [expr {$x6 + 0.09}] [expr {$y6 - 1.2}]

# M5 (OUT to VSS on SRST): sources (even columns) on an inner VSS track, drains on the OUT track. Its
# gate contacts alternate top and bottom, so the two gate lines are joined in metal 2 round the right side.
place_centered sky130_fd_pr__nfet_01v8 xm5 {w 2 l 0.15 nf 4 guard 1 full_metal 1} $x5 $y5 ;# W 8 as four 2 um fingers
foreach k {0 2 4} {cut via1 [expr {$x5 + ($k - 2) * 0.48}] [expr {$y5 - 0.55}] 0.32 0.4}
foreach k {1 3} {cut via1 [expr {$x5 + ($k - 2) * 0.48}] [expr {$y5 + 0.55}] 0.32 0.4}
rect metal2 [expr {$x5 - 1.1}] [expr {$y5 - 0.75}] [expr {$x5 + 1.7}] [expr {$y5 - 0.35}]
rect metal1 [expr {$x5 + 1.38}] [expr {$y5 - 0.75}] [expr {$x5 + 1.7}] [expr {$y5 - 0.35}]
rect mcon [expr {$x5 + 1.445}] [expr {$y5 - 0.7}] [expr {$x5 + 1.615}] [expr {$y5 - 0.4}]
cut via1 [expr {$x5 + 1.54}] [expr {$y5 - 0.55}] 0.32 0.4
rect metal1 [expr {$x5 - 0.385}] [expr {$y5 + 1.16}] [expr {$x5 + 0.865}] [expr {$y5 + 1.39}]
rect metal1 [expr {$x5 - 0.865}] [expr {$y5 - 1.39}] [expr {$x5 + 0.385}] [expr {$y5 - 1.16}]
rect metal1 [expr {$x5 + 0.575}] [expr {$y5 + 1.16}] [expr {$x5 + 0.865}] [expr {$y5 + 2.6}]
rect metal1 [expr {$x5 + 0.095}] [expr {$y5 - 2.6}] [expr {$x5 + 0.385}] [expr {$y5 - 1.16}]
cut via1 [expr {$x5 + 0.72}] [expr {$y5 + 2.4}] 0.32 0.32
cut via1 [expr {$x5 + 0.24}] [expr {$y5 - 2.4}] 0.32 0.32
rect metal2 [expr {$x5 + 0.5}] [expr {$y5 + 2.2}] [expr {$x5 + 2.5}] [expr {$y5 + 2.7}]
rect metal2 [expr {$x5 + 0.0}] [expr {$y5 - 2.7}] [expr {$x5 + 2.5}] [expr {$y5 - 2.2}]
rect metal2 [expr {$x5 + 2.0}] [expr {$y5 - 2.7}] [expr {$x5 + 2.5}] [expr {$y5 + 2.7}]
rect metal1 [expr {$x5 - 1.25}] [expr {$y5 - 3.95}] [expr {$x5 - 0.9}] [expr {$y5 - 1.6}]
rect mcon [expr {$x5 - 1.16}] [expr {$y5 - 1.87}] [expr {$x5 - 0.99}] [expr {$y5 - 1.7}]

# OUT TO THE PULL DEVICES
# From the spine's turn between the clamp rows down a metal 2 riser beside M6 to the lower row's OUT
# track, which M6 and M5 share, and up to M9's sources.
set x_riser 10.4
rect metal2 $spine(OUT) [expr {$y_out_turn - 0.25}] [expr {$x_riser + 0.2}] [expr {$y_out_turn + 0.25}]
rect metal2 [expr {$x_riser - 0.2}] [expr {$clamp_y2 + 0.4}] [expr {$x_riser + 0.2}] [expr {$y_reset - 0.35}]
rect metal2 [expr {$x_riser - 0.2}] [expr {$clamp_y2 + 0.4}] [expr {$x5 + 0.6}] [expr {$clamp_y2 + 1.1}]

# SL PRECHARGE
# M9 (D4 to OUT on SRST_N) and M10 (VDD to D4 on SRST) sit right of the upper clamp row, on the
# VSS rail extended from it. Each device's gate contacts, which alternate top and bottom, are joined
# by a metal 1 loop on its right side.
rect metal1 $clamp_edge [expr {$clamp_y1 - 3.75}] [expr {$x_inverter + 1.0}] [expr {$clamp_y1 - 3.2}]

place_centered sky130_fd_pr__nfet_01v8 xm9 {w 2 l 0.15 nf 4 guard 1 full_metal 1} $x9 $y_reset ;# W 8 as four 2 um fingers
foreach k {0 2 4} {cut via1 [expr {$x9 + ($k - 2) * 0.48}] [expr {$y_reset + 0.55}] 0.32 0.4}
foreach k {1 3} {cut via1 [expr {$x9 + ($k - 2) * 0.48}] [expr {$y_reset - 0.55}] 0.32 0.4}
rect metal2 [expr {$x_riser - 0.2}] [expr {$y_reset - 0.75}] [expr {$x9 + 0.78}] [expr {$y_reset - 0.35}]
rect metal1 [expr {$x9 - 0.385}] [expr {$y_reset + 1.16}] [expr {$x9 + 1.6}] [expr {$y_reset + 1.39}]
rect metal1 [expr {$x9 - 0.865}] [expr {$y_reset - 1.39}] [expr {$x9 + 1.6}] [expr {$y_reset - 1.16}]
rect metal1 [expr {$x9 + 1.28}] [expr {$y_reset - 1.85}] [expr {$x9 + 1.62}] [expr {$y_reset + 1.39}]
cut via1 [expr {$x9 + 1.45}] [expr {$y_reset - 1.6}] 0.32 0.32
rect metal2 [expr {$x9 + 1.17}] [expr {$y_reset - 1.85}] [expr {$x9 + 2.2}] [expr {$y_reset - 1.35}]
cut via2 [expr {$x9 + 1.95}] [expr {$y_reset - 1.6}] 0.5 0.5
rect metal1 [expr {$x9 - 1.25}] [expr {$clamp_y1 - 3.75}] [expr {$x9 - 0.9}] [expr {$y_reset - 1.6}]
rect mcon [expr {$x9 - 1.16}] [expr {$y_reset - 1.87}] [expr {$x9 - 0.99}] [expr {$y_reset - 1.7}]

place_centered sky130_fd_pr__nfet_01v8 xm10 {w 2 l 0.15 nf 2 guard 1 full_metal 1} $x10 $y_reset ;# W 4 as two 2 um fingers
foreach k {0 2} {cut via1 [expr {$x10 + ($k - 1) * 0.48}] [expr {$y_reset + 0.55}] 0.32 0.4}
cut via1 $x10 [expr {$y_reset - 0.55}] 0.32 0.4
rect metal1 [expr {$x10 + 0.095}] [expr {$y_reset + 1.16}] [expr {$x10 + 1.45}] [expr {$y_reset + 1.39}]
rect metal1 [expr {$x10 - 0.385}] [expr {$y_reset - 1.39}] [expr {$x10 + 1.45}] [expr {$y_reset - 1.16}]
rect metal1 [expr {$x10 + 1.05}] [expr {$y_reset - 1.45}] [expr {$x10 + 1.45}] [expr {$y_reset + 1.39}]
cut via1 [expr {$x10 + 1.25}] [expr {$y_reset - 1.25}] 0.32 0.32
rect metal1 [expr {$x10 - 0.775}] [expr {$clamp_y1 - 3.75}] [expr {$x10 - 0.425}] [expr {$y_reset - 1.6}]
rect mcon [expr {$x10 - 0.685}] [expr {$y_reset - 1.87}] [expr {$x10 - 0.515}] [expr {$y_reset - 1.7}]

# SRST up from M5's gate loop to M10 and on to the inverter
rect metal2 [expr {$x5 + 2.0}] [expr {$y5 + 2.7}] [expr {$x5 + 2.5}] [expr {$y_reset - 1.05}]
rect metal2 [expr {$x5 + 2.0}] [expr {$y_reset - 1.45}] [expr {$x_inverter - 0.8}] [expr {$y_reset - 1.05}]

# VDD down from the lower mirror row's track to M10 and M11
rect metal3 [expr {$x_vdd - 0.3}] [expr {$y_reset - 0.8}] [expr {$x_vdd + 0.3}] 6.7
foreach y [list 6.4 [expr {$y_reset - 0.55}] $y11] {cut via2 $x_vdd $y 0.5 0.5}
rect metal2 [expr {$x10 - 0.16}] [expr {$y_reset - 0.75}] [expr {$x_vdd + 0.25}] [expr {$y_reset - 0.35}]

# SRST INVERTER
# M11 over M12, gates joined between their rings. Each source is tied to its own ring, and SRST_N
# goes back to M9's gate on metal 3.
place_centered sky130_fd_pr__pfet_01v8 xm11 {w 1 l 0.15 nf 1 guard 1 full_metal 1} $x_inverter $y11 ;# schematic size
place_centered sky130_fd_pr__nfet_01v8 xm12 {w 0.5 l 0.15 nf 1 guard 1 full_metal 1} $x_inverter $y12 ;# schematic size
foreach y [list $y11 $y12] {
    rect metal1 [expr {$x_inverter - 0.94}] [expr {$y - 0.15}] [expr {$x_inverter - 0.105}] [expr {$y + 0.15}]
    rect mcon [expr {$x_inverter - 0.875}] [expr {$y - 0.085}] [expr {$x_inverter - 0.705}] [expr {$y + 0.085}]
    cut via1 [expr {$x_inverter + 0.22}] $y 0.32 0.32
}
rect metal1 [expr {$x_inverter - 0.145}] [expr {$y12 + 0.41}] [expr {$x_inverter + 0.145}] [expr {$y11 - 0.705}]
rect metal1 [expr {$x_inverter - 0.145}] [expr {$y11 + 0.705}] [expr {$x_inverter + 0.145}] [expr {$y11 + 1.0}] ;# spare contacts up to minimum area
rect metal1 [expr {$x_inverter - 0.145}] [expr {$y12 - 0.7}] [expr {$x_inverter + 0.145}] [expr {$y12 - 0.41}]
rect metal1 [expr {$x_inverter - 1.2}] [expr {$y_reset - 1.42}] [expr {$x_inverter + 0.145}] [expr {$y_reset - 1.08}]
cut via1 [expr {$x_inverter - 1.0}] [expr {$y_reset - 1.25}] 0.32 0.32

rect metal1 [expr {$x_inverter - 1.5}] [expr {$y11 - 0.2}] [expr {$x_inverter - 0.94}] [expr {$y11 + 0.2}]
cut via1 [expr {$x_inverter - 1.3}] $y11 0.32 0.32
rect metal2 [expr {$x_vdd - 0.25}] [expr {$y11 - 0.25}] [expr {$x_inverter - 1.1}] [expr {$y11 + 0.25}]

rect metal1 [expr {$x_inverter - 0.4}] [expr {$clamp_y1 - 3.75}] [expr {$x_inverter + 0.4}] [expr {$y12 - 0.89}]
rect mcon [expr {$x_inverter - 0.3}] [expr {$y12 - 1.12}] [expr {$x_inverter + 0.3}] [expr {$y12 - 0.95}]

rect metal2 [expr {$x_inverter + 0.06}] [expr {$y12 - 0.16}] [expr {$x_inverter + 0.38}] [expr {$y11 + 0.16}]
cut via2 [expr {$x_inverter + 0.22}] [expr {$y_reset - 1.6}] 0.5 0.5
rect metal3 [expr {$x9 + 1.7}] [expr {$y_reset - 1.75}] [expr {$x_inverter + 0.47}] [expr {$y_reset - 1.45}]

# PORTS
port_label VDD metal2 0 19.0
port_label VSS metal1 [expr {-$clamp_edge - 0.25}] $clamp_y2
port_label VCLAMP metal2 -5.0 [expr {$clamp_y1 + 3.5}]
port_label SL metal3 $spine(SL) [expr {$clamp_y2 - 4.0}]
port_label RL metal3 $spine(RL) [expr {$clamp_y2 - 4.0}]
port_label SRST metal2 [expr {$x5 + 2.25}] $y5
port_label PD metal2 $x6 [expr {$y6 + 2.2}]
port_label PDB metal2 $x7 [expr {$y7 + 2.7}]
port_label OUT metal3 $spine(OUT) 0.0
net_label D4 metal3 $spine(D4) [expr {$clamp_y1 - 3.5}]
net_label SRST_N metal3 [expr {$x_inverter - 2.0}] [expr {$y_reset - 1.6}]

# OUTPUT
select top cell
expand
gds write build/gds/fuse_sense.gds
quit -noprompt
