snap internal
cellname rename (UNNAMED) fuse_ladder
load fuse_ladder
source mag/layout_procs.tcl

# GEOMETRY
set unit_length 3.0         ;# 1.94 kOhm at the normal tap (four units) at tt
set pitch 3.33              ;# generator pitch of 2.85 um units
set pad_half 1.405          ;# half width of a head's metal 1
set pad_inner 1.475         ;# head metal 1 spans 1.475 to 3.52 um from the row centre
set pad_outer 3.52
set ring_inner 4.06         ;# guard ring local interconnect
set ring_outer 4.23
set band_outer 4.43         ;# level 0 straps end one metal 3 space below level 1
set track_width 2.5         ;# strap tracks above the ring
set track_space 0.5
set via_inset 0.12

# ARRANGEMENT
# Position 24 is the centre. The ladder core at 21 to 27 puts the centroid of the 1, 2 and 3.5 kOhm
# sections (R1 R2, R1 to R4, R1 to R7) on the centre. Outside it both shunts repeat S Q Q S outward,
# mirrored about the centre, so SL (S) and RL (Q) share one centroid too. Dummies end the row.
set row {D S Q Q S S Q Q S S Q Q S S Q Q S S Q Q S R5 R4 R1 R6 R2 R3 R7 S Q Q S S Q Q S S Q Q S S Q Q S S Q Q S D}
set units [llength $row]
proc xpos {i} {
    global pitch units
    return [expr {($i - ($units - 1) / 2.0) * $pitch}]
}

place_centered sky130_fd_pr__res_high_po_2p85 xunits \
    [list l $unit_length nx $units guard 1 full_metal 1] 0 0

# Track centre for level k (1 nearest the row) on side t (top) or b (bottom)
proc track_y {side level} {
    global ring_outer track_width track_space
    set centre [expr {$ring_outer + $level * ($track_space + $track_width) - $track_width / 2.0}]
    if {$side eq "b"} {set centre [expr {-$centre}]}
    return $centre
}

# Head pad of unit i on side t or b
proc pad_y {side} {
    global pad_inner pad_outer
    if {$side eq "t"} {return [list $pad_inner $pad_outer]}
    return [list [expr {-$pad_outer}] [expr {-$pad_inner}]]
}

# Metal 1 stub from a head pad out to y
proc stub {i side y} {
    global pad_half
    set x [xpos $i]
    lassign [pad_y $side] y0 y1
    if {$side eq "t"} {
        rect metal1 [expr {$x - $pad_half}] $y0 [expr {$x + $pad_half}] $y
    } else {
        rect metal1 [expr {$x - $pad_half}] $y [expr {$x + $pad_half}] $y1
    }
}

# Head pad to head pad of the neighbour on its right
proc bridge {i side} {
    global pad_half
    lassign [pad_y $side] y0 y1
    rect metal1 [expr {[xpos $i] + $pad_half - 0.01}] $y0 [expr {[xpos [expr {$i + 1}]] - $pad_half + 0.01}] $y1
}

# Strap from unit i to unit j on one side, with its track on the listed metals. A level 0 track runs
# over the heads and lands on them. A higher level is a track beyond the ring, reached by metal 1 stubs.
# Every metal up to the highest listed one is stacked on the landings and joined there by via arrays.
proc strap {i j side level layers} {
    global pad_half pad_inner band_outer track_width via_inset
    if {$level == 0} {
        set y0 $pad_inner
        set y1 $band_outer
    } else {
        set y [track_y t $level]
        set y0 [expr {$y - $track_width / 2.0}]
        set y1 [expr {$y + $track_width / 2.0}]
    }
    if {$side eq "b"} {lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1}

    set metals {metal1 metal2 metal3 metal4}
    set top [lsearch $metals [lindex $layers end]]
    foreach k [list $i $j] {
        set x [xpos $k]
        if {$level == 0} {
            rect metal1 [expr {$x - $pad_half}] $y0 [expr {$x + $pad_half}] $y1
        } else {
            stub $k $side [expr {$side eq "t" ? $y1 : $y0}]
        }
        for {set m 1} {$m <= $top} {incr m} {
            rect [lindex $metals $m] [expr {$x - $pad_half}] $y0 [expr {$x + $pad_half}] $y1
            set inset [expr {$m * $via_inset}]
            rect via$m [expr {$x - $pad_half + $inset}] [expr {$y0 + $inset}] \
                [expr {$x + $pad_half - $inset}] [expr {$y1 - $inset}]
        }
    }
    foreach layer $layers {
        rect $layer [expr {[xpos $i] - $pad_half}] $y0 [expr {[xpos $j] + $pad_half}] $y1
    }
}

# Head to the guard ring, which is VSS
proc to_ring {i side} {
    global pad_half ring_inner ring_outer via_inset
    set x [xpos $i]
    set sign [expr {$side eq "t" ? 1 : -1}]
    stub $i $side [expr {$sign * ($ring_outer + 0.1)}]
    rect mcon [expr {$x - $pad_half + $via_inset}] [expr {$sign > 0 ? $ring_inner : -$ring_outer}] \
        [expr {$x + $pad_half - $via_inset}] [expr {$sign > 0 ? $ring_outer : -$ring_inner}]
}

# LADDER CORE
# R1 (23) from VSS, N1 over the top to R2 (25), TLO bridged to R3 (26), N3 over the top to R4 (22),
# TNOM bridged to R5 (21), N5 over the top to R6 (24), N6 under the row to R7 (27), THI.
# N1 and N3 cross each other over the heads on separate metals, and N5 passes over both on level 1,
# since its head at 24 lies under both of them.
to_ring 23 b
strap 23 25 t 0 {metal2}
bridge 25 b
strap 22 26 t 0 {metal3 metal4}
bridge 21 b
strap 21 24 t 1 {metal1 metal2 metal3 metal4}
strap 24 27 b 0 {metal2 metal3 metal4}

# SHUNTS
# Each shunt runs inward from its port on the left, crosses the core in metal 3 and runs outward to VSS.
# Neighbours are bridged on the head pads; a unit three places on goes through a track.
set sl_chain {1 4 5 8 9 12 13 16 17 20 28 31 32 35 36 39 40 43 44 47}
set rl_chain {2 3 6 7 10 11 14 15 18 19 29 30 33 34 37 38 41 42 45 46}
foreach {chain cross_level} [list $sl_chain 1 $rl_chain 2] {
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set i [lindex $chain $k]
        set j [lindex $chain [expr {$k + 1}]]
        set side [expr {$k % 2 == 0 ? "t" : "b"}]
        if {$j - $i == 1} {
            bridge $i $side
        } elseif {$j - $i == 3} {
            strap $i $j $side 1 {metal2}
        } else {
            strap $i $j $side $cross_level {metal3}
        }
    }
    to_ring [lindex $chain end] b
}

# DUMMIES
foreach i [list 0 [expr {$units - 1}]] {
    to_ring $i t
    to_ring $i b
}

# PORTS
# Port stubs reach the outer edge of the tracks, where the level above connects.
set bottom_edge [expr {[track_y b 2] - $track_width / 2.0}]
set top_edge [expr {[track_y t 1] + $track_width / 2.0}]
foreach {name i side} {SL 1 b RL 2 b TNOM 21 b VSS 23 b TLO 25 b THI 27 t} {
    set y [expr {$side eq "t" ? $top_edge : $bottom_edge}]
    stub $i $side $y
    set x [xpos $i]
    set y_label [expr {$side eq "t" ? $y - 0.3 : $y + 0.3}]
    box values [expr {$x - 0.3}]um [expr {$y_label - 0.2}]um [expr {$x + 0.3}]um [expr {$y_label + 0.2}]um
    label $name c metal1
    port make
}

# OUTPUT
select top cell
expand
gds write build/gds/fuse_ladder.gds
quit -noprompt
