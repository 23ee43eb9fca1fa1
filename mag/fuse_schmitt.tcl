drc off
units microns
snap internal
load fuse_schmitt -silent
box 0um 0um 0um 0um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# DEVICES
# PMOS row on top, NMOS row below, gates meeting in the channel between them. Sizes are the schematic's.
# Each device is moved so that its own origin lands on (x, y), about which the generator's cell is symmetric.
proc device {name type x y args} {
    box position ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args nf 1 m 1 guard 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

set yp 3.8
device M1 pfet_01v8_lvt 0     $yp w 0.42 l 0.35 topc 0 botc 1
device M2 pfet_01v8_lvt 2.55  $yp w 0.42 l 0.35 topc 0 botc 1
device M3 pfet_01v8_lvt 5.925 $yp w 0.42 l 2    topc 0 botc 1
device M5 nfet_01v8     0     0   w 1    l 0.15 topc 1 botc 0
device M4 nfet_01v8     2.35  0   w 1    l 0.15 topc 1 botc 0
device M6 nfet_01v8     4.775 0   w 0.42 l 0.3  topc 1 botc 0
# M7, the capacitor on mid_n (gate on VDD), in the free end of the NMOS row under M3
device M7 nfet_01v8     7.525 0   w 2    l 0.8  topc 1 botc 0

rect nwell -1.155 2.67 7.905 4.93

# TRACKS
# Metal2, 0.32 um, named by net
array set track {
    vdd 7.16  vss_top 6.56  outb_top 5.96  mid_p 5.36
    in 2.06  outb_mid 1.46
    mid_n -1.86  outb_bottom -2.46  vdd_bottom -3.06  vss -3.66
}
proc track {net x1 x2} {
    global track
    rect metal2 $x1 [expr {$track($net) - 0.16}] $x2 [expr {$track($net) + 0.16}]
}
track vdd         -0.95  8.8
track vss_top      6.955 9.4
track outb_top    -2.0   2.985
track mid_p        0.205 4.895
track in          -0.155 2.705
track outb_mid    -2.0   6.06
track mid_n        0.105 8.26
track outb_bottom -2.0   2.685
track vdd_bottom   4.955 8.8
track vss         -0.85  9.4

# Vertical metal1 from y0 to a track, ending in one via1 centred on the track. Metal1 runs on past the
# via in y and metal2 in x, for the one-direction enclosure of via.5a and met2.5.
proc drop {net x1 x2 y0} {
    global track
    set y $track($net)
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$y > $y0} {
        rect metal1 $x1 $y0 $x2 [expr {$y + 0.22}]
    } else {
        rect metal1 $x1 [expr {$y - 0.22}] $x2 $y0
    }
    rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.22}] [expr {$xc + 0.13}] [expr {$y + 0.22}]
    rect metal2 [expr {$xc - 0.19}] [expr {$y - 0.16}] [expr {$xc + 0.19}] [expr {$y + 0.16}]
    rect via1 [expr {$xc - 0.13}] [expr {$y - 0.16}] [expr {$xc + 0.13}] [expr {$y + 0.16}]
}

# SOURCES AND DRAINS
# The generator puts source and drain metal from l/2 + 0.03 to l/2 + 0.26 either side of the gate, centred
# 0.18 um above a PMOS origin and 0.155 um below an NMOS origin, since each has its gate contact on one side.
proc terminals {x l y left right} {
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    drop $left [expr {$x - $outer}] [expr {$x - $inner}] $y
    drop $right [expr {$x + $inner}] [expr {$x + $outer}] $y
}
set yp_pad [expr {$yp + 0.18}]
terminals 0     0.35 $yp_pad vdd   mid_p
terminals 2.55  0.35 $yp_pad mid_p outb_top
terminals 5.925 2    $yp_pad mid_p vss_top
terminals 0     0.15 -0.155  vss   mid_n
terminals 2.35  0.15 -0.155  mid_n outb_bottom
terminals 4.775 0.3  -0.155  mid_n vdd_bottom
terminals 7.525 0.8  -0.155  mid_n mid_n

# GATES
proc gate {x y net} {
    drop $net [expr {$x - 0.145}] [expr {$x + 0.145}] $y
}
set yp_gate [expr {$yp - 0.35}]
gate 0     $yp_gate in
gate 2.55  $yp_gate in
gate 5.925 $yp_gate outb_mid
gate 0     0.62     in
gate 2.35  0.62     in
gate 4.775 0.33     outb_mid
# M7's gate rises from its contact and runs right to the VDD riser on metal1.
rect metal1 7.38 1.12 7.67 1.75
rect metal1 7.38 1.46 8.8 1.75

# GUARD RINGS
# One li-to-metal1 contact on each ring, at the left end of its outer row. A ring's side lies
# l/2 + 0.8 um from its device's origin.
proc tie {net x l y ytrack} {
    set left [expr {$x - $l / 2.0 - 0.8}]
    rect viali [expr {$left + 0.065}] $y [expr {$left + 0.235}] [expr {$y + 0.17}]
    drop $net [expr {$left + 0.005}] [expr {$left + 0.295}] $ytrack
}
set yp_ring [expr {$yp + 0.78}]
tie vdd 0     0.35 $yp_ring [expr {$yp_ring - 0.03}]
tie vdd 2.55  0.35 $yp_ring [expr {$yp_ring - 0.03}]
tie vdd 5.925 2    $yp_ring [expr {$yp_ring - 0.03}]
tie vss 0     0.15 -1.215 -1.015
tie vss 2.35  0.15 -1.215 -1.015
tie vss 4.775 0.3  -0.925 -0.725
tie vss 7.525 0.8  -1.715 -1.515

# EDGE RISERS
# Join the pieces of OUTB, VDD and VSS that sit above and below the rows.
foreach {x1 x2 lower upper} {
    -2.0 -1.7 outb_bottom outb_top
     8.5  8.8 vdd_bottom  vdd
     9.1  9.4 vss         vss_top
} {
    drop $upper $x1 $x2 $track($lower)
    drop $lower $x1 $x2 $track($upper)
}
drop outb_mid -2.0 -1.7 $track(outb_mid)

# PORTS
set index 0
foreach {name net x} {VDD vdd 8.0  VSS vss 8.0  IN in 1.2  OUTB outb_mid -1.0} {
    box ${x}um [expr {$track($net) - 0.1}]um [expr {$x + 0.2}]um [expr {$track($net) + 0.1}]um
    label $name c metal2
    port make [incr index]
}

select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "fuse_schmitt: $errors Magic DRC errors, bounding box [box values] um"
file mkdir build/gds
gds write build/gds/fuse_schmitt.gds
quit -noprompt
