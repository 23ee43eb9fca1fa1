snap internal
cellname rename (UNNAMED) fuse_sense
load fuse_sense

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Contact of the given type centred on (x, y)
proc cut {layer x y width height} {
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc place_centered {device name params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set bounds [sky130::getbox]
    set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# MIRROR
# M1 (A, diode, drain MG) and M2 (B, drain OUT): W 80 L 3 each as eight 10 um fingers. Each row is one
# ten-finger device with a dummy finger at each end; fingers pair up into units A A B B B B A A over
# B B A A A A B B, so the common centroid holds on both axes. Every unit's sources (odd columns) are VDD.
set mirror_pitch 3.29       ;# finger pitch, L 3 plus two contact spacings
set mirror_rows {{19.0 {MG OUT OUT MG}} {6.4 {OUT MG MG OUT}}}
set mirror_ring 17.105      ;# outer edge of the n-tap ring's local interconnect
set mirror_ring_inner 16.935

proc mcol {k} {
    global mirror_pitch
    return [expr {($k - 5) * $mirror_pitch}]
}

set index 0
foreach entry $mirror_rows {
    lassign $entry y drains
    incr index
    place_centered sky130_fd_pr__pfet_01v8_lvt xmirror$index {w 10 l 3 nf 10 guard 1 full_metal 1} 0 $y

    # tracks: MG above, VDD in the middle, OUT below
    set track(MG) [list [expr {$y + 2.8}] [expr {$y + 4.0}]]
    set track(VDD) [list [expr {$y - 0.6}] [expr {$y + 0.6}]]
    set track(OUT) [list [expr {$y - 4.0}] [expr {$y - 2.8}]]
    foreach net {MG VDD OUT} {
        lassign $track($net) y0 y1
        set x_end [expr {$net eq "MG" && $index == 2 ? 19.6 : [mcol 10] + 0.2}]
        rect metal2 [expr {[mcol 0] - 0.2}] $y0 $x_end $y1
    }
    for {set k 0} {$k <= 10} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == 10} {
            set net VDD
        } else {
            set net [lindex $drains [expr {$k / 2 - 1}]]
        }
        lassign $track($net) y0 y1
        cut via1 [mcol $k] [expr {($y0 + $y1) / 2.0}] 0.32 [expr {$y1 - $y0 - 0.2}]
    }

    # active gates joined on top, taken down to the MG track at the outer units
    rect metal1 [expr {[mcol 1] + 0.165}] [expr {$y + 5.205}] [expr {[mcol 9] - 0.165}] [expr {$y + 5.435}]
    foreach k {1 8} {
        set x [expr {[mcol $k] + $mirror_pitch / 2.0}]
        cut via1 $x [expr {$y + 5.32}] 0.32 0.32
        rect metal2 [expr {$x - 0.25}] [expr {$y + 3.9}] [expr {$x + 0.25}] [expr {$y + 5.48}]
    }

    # dummy gates to their outer columns, outer columns to the ring
    rect metal1 [expr {[mcol 0] - 0.115}] [expr {$y + 4.8}] [expr {[mcol 0] + 0.3}] [expr {$y + 5.435}]
    rect metal1 [expr {[mcol 10] - 0.3}] [expr {$y + 4.8}] [expr {[mcol 10] + 0.115}] [expr {$y + 5.435}]
    rect metal1 [expr {-$mirror_ring - 0.1}] [expr {$y - 0.3}] [expr {[mcol 0] + 0.115}] [expr {$y + 0.3}]
    rect metal1 [expr {[mcol 10] - 0.115}] [expr {$y - 0.3}] [expr {$mirror_ring + 0.1}] [expr {$y + 0.3}]
    rect mcon [expr {-$mirror_ring}] [expr {$y - 0.25}] [expr {-$mirror_ring_inner}] [expr {$y + 0.25}]
    rect mcon $mirror_ring_inner [expr {$y - 0.25}] $mirror_ring [expr {$y + 0.25}]
}

# the two VDD tracks
rect metal3 [expr {[mcol 5] - 0.4}] 6.4 [expr {[mcol 5] + 0.4}] 19.0
cut via2 [mcol 5] 6.4 0.6 0.6
cut via2 [mcol 5] 19.0 0.6 0.6

# CLAMPS
# M3 (A, MG to RL) and M4 (B, OUT to SL): W 40 L 1 each as four two-finger units of 5 um fingers, A B B A
# over B A A B with a shorted dummy finger at each row end. Outer columns are drains, the middle one the source.
set unit_pitch 3.47
set unit_x {-5.205 -1.735 1.735 5.205}
set dummy_x 8.03
set clamp_rows {{-5.0 {A B B A}} {-12.0 {B A A B}}}
set drain(A) MG
set drain(B) OUT
set source(A) RL
set source(B) SL

set index 0
foreach entry $clamp_rows {
    lassign $entry y pattern
    incr index
    set track(MG) [list [expr {$y + 1.5}] [expr {$y + 2.2}]]
    set track(OUT) [list [expr {$y + 0.4}] [expr {$y + 1.1}]]
    set track(RL) [list [expr {$y - 1.1}] [expr {$y - 0.4}]]
    set track(SL) [list [expr {$y - 2.2}] [expr {$y - 1.5}]]
    foreach net {MG OUT RL SL} {
        lassign $track($net) y0 y1
        set x_end 7.9
        if {$net eq "OUT" && $index == 2} {set x_end 15.6}
        rect metal2 -7.9 $y0 $x_end $y1
    }

    for {set u 0} {$u < 4} {incr u} {
        set x [lindex $unit_x $u]
        set kind [lindex $pattern $u]
        place_centered sky130_fd_pr__nfet_01v8 xclamp${index}_$u {w 5 l 1 nf 2 guard 0 full_metal 1} $x $y
        lassign $track($drain($kind)) y0 y1
        foreach dx {-1.29 1.29} {
            cut via1 [expr {$x + $dx}] [expr {($y0 + $y1) / 2.0}] 0.32 0.5
        }
        lassign $track($source($kind)) y0 y1
        cut via1 $x [expr {($y0 + $y1) / 2.0}] 0.32 0.5
    }

    # gates joined on top and lifted to the VCLAMP track above the row
    rect metal1 [expr {[lindex $unit_x 0] - 1.125}] [expr {$y + 2.66}] [expr {[lindex $unit_x 3] + 1.125}] [expr {$y + 2.89}]
    cut via1 0 [expr {$y + 2.775}] 0.32 0.32
    rect metal2 -6.0 [expr {$y + 3.2}] 6.0 [expr {$y + 3.8}]
    rect metal2 -0.25 [expr {$y + 2.6}] 0.25 [expr {$y + 3.8}]

    # substrate tap rail under the row, with the dummies shorted onto it
    set rail_end [expr {$index == 2 ? 17.0 : 9.3}]
    rect psc -9.3 [expr {$y - 3.7}] $rail_end [expr {$y - 3.25}]
    rect mcon -9.1 [expr {$y - 3.57}] [expr {$rail_end - 0.2}] [expr {$y - 3.38}]
    rect metal1 -9.3 [expr {$y - 3.75}] $rail_end [expr {$y - 3.2}]
    foreach x [list [expr {-$dummy_x}] $dummy_x] {
        place_centered sky130_fd_pr__nfet_01v8 xdummy${index}_[expr {$x > 0}] {w 5 l 1 nf 1 guard 0 full_metal 1} $x $y
        rect metal1 [expr {$x - 0.76}] [expr {$y - 3.5}] [expr {$x - 0.40}] [expr {$y - 2.4}]
        rect metal1 [expr {$x + 0.40}] [expr {$y - 3.5}] [expr {$x + 0.76}] [expr {$y - 2.4}]
    }
}

# rails joined at the left
rect metal1 -9.8 -15.75 -9.3 -8.2

# clamp spines: VCLAMP in the middle, RL and SL beside it
rect metal3 -0.3 -8.8 0.3 -1.2
cut via2 0 -8.5 0.5 0.5
cut via2 0 -1.5 0.5 0.5
foreach {net x} {RL -3.2 SL 3.2} {
    rect metal3 [expr {$x - 0.3}] -16.5 [expr {$x + 0.3}] -5.0
}
cut via2 -3.2 -5.75 0.5 0.5
cut via2 -3.2 -12.75 0.5 0.5
cut via2 3.2 -6.85 0.5 0.5
cut via2 3.2 -13.85 0.5 0.5

# MG and OUT spines from the mirror rows down to the clamp rows
rect metal3 -7.8 -10.5 -7.2 23.0
foreach y {22.4 9.8 -3.15 -10.15} {cut via2 -7.5 $y 0.5 0.5}
rect metal3 7.2 -11.6 7.8 16.2
foreach y {15.6 3.0 -4.25 -11.25} {cut via2 7.5 $y 0.5 0.5}

# one n-well under both mirror rows and M7, since separate wells would need 1.27 um between them
rect nwell -17.285 0.305 20.755 25.095

# PULL DEVICES
# M7 pfet_01v8 (MG to VDD on PDB) sits on the MG track of the lower mirror row; its ring is tied to
# the mirror's ring. M6 and M5 sit on the OUT track of the lower clamp row.
set x7 19.6
set y7 9.8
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

set x6 11.3
set y6 -11.25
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
set x5 15.0
set y5 -11.8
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

# PORTS
port_label VDD metal2 0 19.0
port_label VSS metal1 -9.55 -12.0
port_label VCLAMP metal2 -5.0 -1.5
port_label SL metal3 3.2 -16.0
port_label RL metal3 -3.2 -16.0
port_label SRST metal2 [expr {$x5 + 2.25}] $y5
port_label PD metal2 $x6 [expr {$y6 + 2.2}]
port_label PDB metal2 $x7 [expr {$y7 + 2.7}]
port_label OUT metal3 7.5 0.0

# OUTPUT
select top cell
expand
gds write build/gds/fuse_sense.gds
quit -noprompt
