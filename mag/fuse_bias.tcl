snap internal
cellname rename (UNNAMED) fuse_bias
load fuse_bias

source mag/layout_procs.tcl

# DEVICE PLACEMENT
# NMOS have their gate contacts on top and their columns run down; PMOS the other way round. Each
# device is placed by the centre of its diffusion, since the generator offsets the origin towards
# the gate contacts (0.155 um for nfet_01v8, 0.095 um for the n-well box of a pfet).
proc nmos {name model w l nf x y} {
    place_centered $model $name [list w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 0] $x [expr {$y + 0.155}]
}

proc pmos {name model w l nf x y} {
    place_centered $model $name [list w $w l $l nf $nf guard 0 full_metal 1 topc 0 botc 1] $x [expr {$y - 0.095}]
}

proc column_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc pad_half {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# Column k taken to a track at y_track (via1 there) or, with via 0, only drawn out to it
proc column {x y w l nf k y_track {via 1}} {
    set cx [column_x $x $l $nf $k]
    set edge [expr {$y_track < $y ? $y - $w / 2.0 : $y + $w / 2.0}]
    set end [expr {$y_track < $y ? $y_track - 0.2 : $y_track + 0.2}]
    rect metal1 [expr {$cx - 0.115}] [tcl::mathfunc::min $edge $end] [expr {$cx + 0.115}] [tcl::mathfunc::max $edge $end]
    if {$via} {cut via1 $cx $y_track 0.32 0.4}
}

# Gate bar over fingers first to last, on the contact side; returns its y extent
proc gate_bar {side x y w l nf first last} {
    set half [pad_half $l]
    set x0 [expr {[column_x $x $l $nf $first] + ($l + 0.29) / 2.0 - $half}]
    set x1 [expr {[column_x $x $l $nf $last] + ($l + 0.29) / 2.0 + $half}]
    if {$side eq "top"} {
        set y0 [expr {$y + $w / 2.0 + 0.16}]
        set y1 [expr {$y + $w / 2.0 + 0.39}]
    } else {
        set y0 [expr {$y - $w / 2.0 - 0.435}]
        set y1 [expr {$y - $w / 2.0 - 0.205}]
    }
    rect metal1 $x0 $y0 $x1 $y1
    return [list $x0 $y0 $x1 $y1]
}

# Vertical from a gate bar to a track, via1 on the track
proc gate_drop {bar x y_track} {
    lassign $bar x0 y0 x1 y1
    if {$y_track > $y1} {
        rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y_track + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y_track - 0.2}] [expr {$x + 0.15}] $y1
    }
    cut via1 $x $y_track 0.32 0.4
}

# Dummy finger: gate and both columns tied together and taken to a rail
proc dummy {side x y w l rail_y} {
    set bar [gate_bar $side $x $y $w $l 1 0 0]
    lassign $bar x0 y0 x1 y1
    set c0 [column_x $x $l 1 0]
    set c1 [column_x $x $l 1 1]
    if {$side eq "top"} {
        rect metal1 [expr {$c0 - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$c1 + 0.115}] $y1
    } else {
        rect metal1 [expr {$c0 - 0.115}] $y0 [expr {$c1 + 0.115}] [expr {$y - $w / 2.0 + 0.1}]
    }
    column $x $y $w $l 1 0 $rail_y 0
    column $x $y $w $l 1 1 $rail_y 0
}

# Horizontal metal 2 track of a net, widened to its vias
proc track {y x0 x1} {
    rect metal2 [expr {$x0 - 0.25}] [expr {$y - 0.2}] [expr {$x1 + 0.25}] [expr {$y + 0.2}]
}

# CELL OUTLINE
set width 80.0
set height 41.0
set ring_in 0.7             ;# guard ring from 0.2 to 0.7 um inside the outline
set vss_top 2.0
set vdd_bottom 39.0
set vdd_end 55.3            ;# VDD strap stops short of the PD and PDB pins

# TRACKS
# below the NMOS row, over the channel between the rows, and above the PMOS row
array set below {PB 2.9 NB 3.7 X 4.5 VCLAMP 5.3 NR 6.1}
array set nchan {NB 12.8 CG 13.6 X 14.4 PD 15.2}
array set pchan {PDB 26.2 PD 27.0 PB 27.8}
array set above {PB 34.6 NB 35.4 VCLAMP 36.2 X 37.0}
set y_nr_r1 24.0            ;# R1 top to the NR spine
array set spine {NR 51.0 X 51.8 NB 52.6 PB 53.4 CG 54.2 VCLAMP 55.0 PD 55.8 PDB 56.6}
set ring_y 0.45             ;# middle of the guard ring's lower side
set tap_y 37.85             ;# n-tap strip centre, VDD
foreach net [array names spine] {set reach($net) {}}

# NMOS ROW
# M2 M2 M1 M2 M2 as five unit fingers (W 5 L 1), each M2 pair a two-finger device with PB in the
# middle, a dummy at each end. M6, then the start-up and power-down devices, bottom-aligned.
set y_n 9.2
set gap 0.6
set x 1.6
set row {}
foreach {name nf} {d1 1 m2a 2 m1 1 m2b 2 d2 1} {
    set wd [expr {$nf * 1.29 + 0.29}]
    lappend row $name [expr {$x + $wd / 2.0}] $nf
    set x [expr {$x + $wd + $gap}]
}
foreach {name cx nf} $row {
    if {[string match d* $name]} {
        nmos x$name sky130_fd_pr__nfet_01v8 5 1 1 $cx $y_n
        dummy top $cx $y_n 5 1 $ring_y
    } else {
        nmos x$name sky130_fd_pr__nfet_01v8 5 1 $nf $cx $y_n
    }
    set pos($name) $cx
}
foreach m {m2a m2b} {
    column $pos($m) $y_n 5 1 2 0 $below(NR)
    column $pos($m) $y_n 5 1 2 1 $below(PB)
    column $pos($m) $y_n 5 1 2 2 $below(NR)
}
column $pos(m1) $y_n 5 1 1 0 $below(NB)
column $pos(m1) $y_n 5 1 1 1 $ring_y 0
# one NB gate bar from the first M2 finger to the last
set first [gate_bar top $pos(m2a) $y_n 5 1 2 0 0]
set last [gate_bar top $pos(m2b) $y_n 5 1 2 1 1]
set nb_bar [lreplace $first 2 2 [lindex $last 2]]
rect metal1 {*}$nb_bar
# M1 diode: drain column joined to the gate bar
set c [column_x $pos(m1) 1 1 0]
rect metal1 [expr {$c - 0.115}] [expr {$y_n + 2.4}] [expr {$c + 0.115}] [lindex $nb_bar 3]
gate_drop $nb_bar $pos(m1) $nchan(NB)
set left(below,NR) [column_x $pos(m2a) 1 2 0]
set left(below,PB) [column_x $pos(m2a) 1 2 1]
set left(below,NB) [column_x $pos(m1) 1 1 0]
set left(nchan,NB) $pos(m1)

# M6 clamp replica: sources VSS on even columns, VCLAMP on odd ones
set x [expr {$x + 0.9}]
set x6 [expr {$x + (6 * 1.29 + 0.29) / 2.0}]
nmos xm6 sky130_fd_pr__nfet_01v8 5 1 6 $x6 $y_n
for {set k 0} {$k <= 6} {incr k} {
    if {$k % 2} {column $x6 $y_n 5 1 6 $k $below(VCLAMP)} else {column $x6 $y_n 5 1 6 $k $ring_y 0}
}
set bar [gate_bar top $x6 $y_n 5 1 6 0 5]
gate_drop $bar $x6 $nchan(CG)
set left(below,VCLAMP) [column_x $x6 1 6 1]
set left(nchan,CG) $x6
set x [expr {$x + 6 * 1.29 + 0.29 + 1.5}]

# small NMOS: name, W, L, drain net, gate net
foreach {name w l drain gate} {m8 1 1 X NB m9 1 0.5 PB X m10 1 0.15 X PD m12 1 0.15 NB PD m13 2 0.15 VCLAMP PD} {
    set wd [expr {$l + 0.58}]
    set cx [expr {$x + $wd / 2.0}]
    set cy [expr {$y_n - 2.5 + $w / 2.0}]
    nmos x$name sky130_fd_pr__nfet_01v8 $w $l 1 $cx $cy
    column $cx $cy $w $l 1 0 $below($drain)
    column $cx $cy $w $l 1 1 $ring_y 0
    set bar [gate_bar top $cx $cy $w $l 1 0 0]
    gate_drop $bar $cx $nchan($gate)
    if {![info exists left(nchan,$gate)]} {set left(nchan,$gate) $cx}
    if {![info exists left(below,$drain)]} {set left(below,$drain) [column_x $cx $l 1 0]}
    set x [expr {$x + $wd + 1.0}]
}

# M14 gate capacitor on X, both columns to VSS
set cx [expr {$x + 8.58 / 2.0}]
set cy [expr {$y_n - 2.5 + 2.0}]
nmos xm14 sky130_fd_pr__nfet_01v8 4 8 1 $cx $cy
column $cx $cy 4 8 1 0 $ring_y 0
column $cx $cy 4 8 1 1 $ring_y 0
set bar [gate_bar top $cx $cy 4 8 1 0 0]
gate_drop $bar $cx $nchan(X)

# PMOS ROW
# Dummy, M3 M4 M4 M3 (one four-finger device whose outer columns are M3's drain, middle one M4's,
# sources between), dummy, M5, M11, M7. Every device has its gates at the bottom.
set y_p 31.5
set x 1.6
set xd3 [expr {$x + 1.29}]
pmos xd3 sky130_fd_pr__pfet_01v8_lvt 5 2 1 $xd3 $y_p
dummy bottom $xd3 $y_p 5 2 $tap_y
set x [expr {$x + 2.58 + $gap}]
set x34 [expr {$x + (4 * 2.29 + 0.29) / 2.0}]
pmos xm34 sky130_fd_pr__pfet_01v8_lvt 5 2 4 $x34 $y_p
foreach {k net} {0 NB 1 VDD 2 PB 3 VDD 4 NB} {
    if {$net eq "VDD"} {column $x34 $y_p 5 2 4 $k $tap_y 0} else {column $x34 $y_p 5 2 4 $k $above($net)}
}
set bar [gate_bar bottom $x34 $y_p 5 2 4 0 3]
gate_drop $bar $x34 $pchan(PB)
set left(above,NB) [column_x $x34 2 4 0]
set left(above,PB) [column_x $x34 2 4 2]
set left(pchan,PB) $x34
set x [expr {$x + 4 * 2.29 + 0.29 + $gap}]
set xd4 [expr {$x + 1.29}]
pmos xd4 sky130_fd_pr__pfet_01v8_lvt 5 2 1 $xd4 $y_p
dummy bottom $xd4 $y_p 5 2 $tap_y
set x [expr {$x + 2.58 + $gap}]

set x5 [expr {$x + (6 * 2.29 + 0.29) / 2.0}]
pmos xm5 sky130_fd_pr__pfet_01v8_lvt 5 2 6 $x5 $y_p
for {set k 0} {$k <= 6} {incr k} {
    if {$k % 2} {column $x5 $y_p 5 2 6 $k $above(VCLAMP)} else {column $x5 $y_p 5 2 6 $k $tap_y 0}
}
set bar [gate_bar bottom $x5 $y_p 5 2 6 0 5]
gate_drop $bar $x5 $pchan(PB)
set x [expr {$x + 6 * 2.29 + 0.29 + $gap}]

# M11 (PB to VDD on PDB) and M7 (start-up pull-up, PD)
foreach {name model w l drain gate} {m11 sky130_fd_pr__pfet_01v8 1 0.35 PB PDB m7 sky130_fd_pr__pfet_01v8 0.42 15 X PD} {
    set wd [expr {$l + 0.58}]
    set cx [expr {$x + $wd / 2.0}]
    set cy [expr {$y_p - 2.5 + $w / 2.0}]
    pmos x$name $model $w $l 1 $cx $cy
    column $cx $cy $w $l 1 0 $above($drain)
    column $cx $cy $w $l 1 1 $tap_y 0
    set bar [gate_bar bottom $cx $cy $w $l 1 0 0]
    set left(pchan,$gate) [expr {$name eq "m7" ? [lindex $bar 0] + 0.3 : $cx}]
    gate_drop $bar $left(pchan,$gate) $pchan($gate)
    if {![info exists left(above,$drain)]} {set left(above,$drain) [column_x $cx $l 1 0]}
    set x [expr {$x + $wd + $gap}]
}
set p_row_end [expr {$x - $gap}]

# one n-well over the PMOS row and its tap strip, which joins the VDD columns
rect nwell 1.2 [expr {$y_p - 3.2}] [expr {$p_row_end + 0.4}] [expr {$tap_y + 0.55}]
rect nsc 1.6 [expr {$tap_y - 0.25}] $p_row_end [expr {$tap_y + 0.25}]
rect mcon 1.8 [expr {$tap_y - 0.12}] [expr {$p_row_end - 0.2}] [expr {$tap_y + 0.12}]
rect metal1 1.6 [expr {$tap_y - 0.25}] $p_row_end [expr {$tap_y + 0.25}]
for {set xv 2.0} {$xv < $p_row_end - 0.5} {set xv [expr {$xv + 4.0}]} {
    rect metal1 [expr {$xv - 0.2}] $tap_y [expr {$xv + 0.2}] [expr {$vdd_bottom + 0.45}]
    cut via1 $xv [expr {$vdd_bottom + 0.25}] 0.32 0.4
}

# RESISTORS
# R2 and R3 are twelve equal 12.5 kOhm units, b a b repeated four times (a: R2, b: R3), so both
# strings share one centroid, with a dummy at each end. R1 sits between the spines and the array with
# a dummy on each side. Heads are joined by metal 1 bridges between neighbours and by metal 2 tracks
# below and above the row, reached by metal 1 stubs.
set r_pitch 1.17
set r_unit 25.42
set r1_length 13.32
set x_r1 59.8
set x_rr 70.25
set y_rr 19.8
set y_r1 14.1
place_centered sky130_fd_pr__res_high_po_0p69 xr1 [list l $r1_length nx 3 guard 0 full_metal 1] $x_r1 $y_r1
place_centered sky130_fd_pr__res_high_po_0p69 xr23 [list l $r_unit nx 14 guard 0 full_metal 1] $x_rr $y_rr

proc unit_x {g} {
    global x_rr r_pitch
    return [expr {$x_rr + ($g - 6.5) * $r_pitch}]
}

# Head pad of a unit centred at (xc, yc) of body length l, on side t or b
proc head {xc yc l side} {
    set inner [expr {$l / 2.0 - 0.055}]
    set outer [expr {$l / 2.0 + 2.05}]
    if {$side eq "t"} {
        return [list [expr {$xc - 0.295}] [expr {$yc + $inner}] [expr {$xc + 0.295}] [expr {$yc + $outer}]]
    }
    return [list [expr {$xc - 0.295}] [expr {$yc - $outer}] [expr {$xc + 0.295}] [expr {$yc - $inner}]]
}

# Stub from a head to y, with via1 there unless via is 0
proc stub {xc yc l side y {via 1}} {
    lassign [head $xc $yc $l $side] x0 y0 x1 y1
    if {$side eq "t"} {
        rect metal1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] [expr {$y + ($via ? 0.2 : 0)}]
    } else {
        rect metal1 [expr {$xc - 0.15}] [expr {$y - ($via ? 0.2 : 0)}] [expr {$xc + 0.15}] $y0
    }
    if {$via} {cut via1 $xc $y 0.32 0.4}
}

proc bridge {g side} {
    global y_rr r_unit
    lassign [head [unit_x $g] $y_rr $r_unit $side] x0 y0 x1 y1
    rect metal1 $x0 $y0 [expr {[unit_x [expr {$g + 1}]] + 0.295}] $y1
}

proc link {g h side y} {
    global y_rr r_unit
    stub [unit_x $g] $y_rr $r_unit $side $y
    stub [unit_x $h] $y_rr $r_unit $side $y
    track $y [unit_x $g] [unit_x $h]
}

set r_bottom1 4.4
set r_bottom2 3.4
set r_top1 36.4
set r_top2 37.2            ;# CG
set r_top3 38.0            ;# VCLAMP

# R3 string: CG at the top of unit 1, then units 3 4 6 7 9 10 12, VSS at the top of unit 12
foreach {g h} {1 3 4 6 7 9 10 12} {link $g $h b $r_bottom1}
foreach g {3 6 9 12} {bridge $g t}
# R2 string: VCLAMP at the top of unit 2, then units 5 8 11, CG at the top of unit 11
link 2 5 b $r_bottom2
link 5 8 t $r_top1
link 8 11 b $r_bottom2
stub [unit_x 1] $y_rr $r_unit t $r_top2
stub [unit_x 11] $y_rr $r_unit t $r_top2
track $r_top2 $spine(CG) [unit_x 11]
stub [unit_x 2] $y_rr $r_unit t $r_top3
track $r_top3 $spine(VCLAMP) [unit_x 2]
lappend reach(CG) $r_top2
lappend reach(VCLAMP) $r_top3

# dummies and R1's lower head to the guard ring
foreach g {0 13} {
    stub [unit_x $g] $y_rr $r_unit t [expr {$height - 0.45}] 0
    stub [unit_x $g] $y_rr $r_unit b $ring_y 0
}
foreach k {-1 0 1} {
    set xc [expr {$x_r1 + $k * $r_pitch}]
    stub $xc $y_r1 $r1_length b $ring_y 0
    if {$k != 0} {stub $xc $y_r1 $r1_length t [expr {$height - 0.45}] 0}
}
stub $x_r1 $y_r1 $r1_length t $y_nr_r1
track $y_nr_r1 $spine(NR) $x_r1
lappend reach(NR) $y_nr_r1

# TRACKS TO THE SPINES
set left(above,VCLAMP) 0.25       ;# runs on to the left edge
foreach {group net} {below PB below NB below X below VCLAMP below NR nchan NB nchan CG nchan X nchan PD
                     pchan PDB pchan PD pchan PB above PB above NB above VCLAMP above X} {
    set y [set ${group}($net)]
    track $y $left($group,$net) $spine($net)
    lappend reach($net) $y
}

# SPINES
# One metal 1 column a net between the transistors and the resistors, with a via1 on each track.
foreach net [array names spine] {
    set xs $spine($net)
    if {$net in {PD PDB}} {lappend reach($net) [expr {$height - 1.4}]}
    set y0 [tcl::mathfunc::min {*}$reach($net)]
    set y1 [tcl::mathfunc::max {*}$reach($net)]
    rect metal1 [expr {$xs - 0.15}] [expr {$y0 - 0.2}] [expr {$xs + 0.15}] [expr {$y1 + 0.2}]
    foreach y $reach($net) {cut via1 $xs $y 0.32 0.4}
}
foreach net {PD PDB} {
    rect metal2 [expr {$spine($net) - 0.2}] [expr {$height - 1.6}] [expr {$spine($net) + 0.2}] $height
}

# GUARD RING AND STRAPS
# A p-tap ring on VSS round the block. The VSS strap lies over its lower side; the VDD strap reaches
# from the left edge to the PD pin and is fed by the n-tap strip.
foreach {x0 y0 x1 y1} [list 0.2 0.2 $width-0.2 $ring_in  0.2 $height-$ring_in $width-0.2 $height-0.2 \
                            0.2 0.2 $ring_in $height-0.2  $width-$ring_in 0.2 $width-0.2 $height-0.2] {
    set x0 [expr $x0]; set y0 [expr $y0]; set x1 [expr $x1]; set y1 [expr $y1]
    rect psc $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list 0.4 0.33 [expr {$width - 0.4}] 0.57  0.4 [expr {$height - 0.57}] [expr {$width - 0.4}] [expr {$height - 0.33}] \
                            0.33 0.4 0.57 [expr {$height - 0.4}]  [expr {$width - 0.57}] 0.4 [expr {$width - 0.33}] [expr {$height - 0.4}]] {
    rect mcon $x0 $y0 $x1 $y1
}
rect metal2 0 0 $width $vss_top
rect via1 0.4 0.29 [expr {$width - 0.4}] 0.61
rect metal2 0 $vdd_bottom $vdd_end $height

# MIM CAPACITORS
# C1 and C2, 35.5 um square, on one metal 3 bottom plate tied to the VSS strap, under one metal 4 top
# plate that drops to VCLAMP through a metal 3 island left of the plate.
set cap_y0 2.6
set cap_side 35.5
set cap_top [expr {$cap_y0 + $cap_side}]
rect metal3 2.86 0.2 75.14 [expr {$cap_top + 0.14}]
rect metal3 0.9 35.5 1.5 37.5
foreach x0 {3.0 39.5} {rect mimcap $x0 $cap_y0 [expr {$x0 + $cap_side}] $cap_top}
rect metal4 0.9 $cap_y0 75.0 $cap_top
foreach x0 {3.0 39.5} {
    for {set y [expr {$cap_y0 + 1.0}]} {$y < $cap_top - 0.5} {set y [expr {$y + 4.0}]} {
        rect mimcc [expr {$x0 + 0.5}] $y [expr {$x0 + $cap_side - 0.5}] [expr {$y + 0.32}]
    }
}
rect via2 3.2 0.5 74.8 1.7
cut via2 1.2 $above(VCLAMP) 0.5 0.5
cut via3 1.2 37.1 0.5 0.5

# PORTS
port_label VDD metal2 1.0 40.0
port_label VSS metal2 1.0 1.0
port_label VCLAMP metal2 0.3 $above(VCLAMP)
port_label PD metal2 $spine(PD) [expr {$height - 0.2}]
port_label PDB metal2 $spine(PDB) [expr {$height - 0.2}]

# OUTPUT
select top cell
expand
gds write build/gds/fuse_bias.gds
quit -noprompt
