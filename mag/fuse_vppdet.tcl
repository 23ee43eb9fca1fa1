snap internal
cellname rename (UNNAMED) fuse_vppdet
load fuse_vppdet

source mag/layout_procs.tcl
source mag/cell_procs.tcl

# OUTLINE
# Three bands from the bottom: the logic and the HV devices with the MIM capacitor, the resistor row,
# and the npn array.
set width 39.0
set centre [expr {$width / 2.0}]

# NPN ARRAY
# Q1 in the middle of a 3 x 3 block, the eight Q2 round it. Each collector is its own deep n-well,
# and deep n-wells of different nets keep 6.3 um apart, so the cells sit at a 14.12 um pitch.
set npn_size 8.62
set npn_pitch 14.12
set npn_x0 [expr {$centre - ($npn_size + 2 * $npn_pitch) / 2.0}]
set npn_y0 43.0

proc npn_origin {i j} {
    global npn_x0 npn_y0 npn_pitch
    return [list [expr {$npn_x0 + $i * $npn_pitch}] [expr {$npn_y0 + $j * $npn_pitch}]]
}

# In-cell heights of the metal 2 lines: collector and base on the lower side of their rings
set line(col) 0.795
set line(base) 2.805
set line(emit) 4.31

# via1 with the landing that both metals need
proc via12 {x y} {
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.185}] [expr {$x + 0.215}] [expr {$y + 0.185}]
    cut via1 $x $y 0.26 0.26
    rect metal2 [expr {$x - 0.215}] [expr {$y - 0.185}] [expr {$x + 0.215}] [expr {$y + 0.185}]
}

foreach i {0 1 2} {
    foreach j {0 1 2} {
        lassign [npn_origin $i $j] x0 y0
        set name [expr {$i == 1 && $j == 1 ? "xq1" : "xq2_$i$j"}]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__npn_05v5_W1p00L1p00 $name
        select cell $name
        lassign [sky130::getbox] bx0 by0
        set dx [expr {$x0 - $bx0}]
        set dy [expr {$y0 - $by0}]
        if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
        if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
        select clear
        foreach terminal {col base emit} {
            via12 [expr {$x0 + 4.31}] [expr {$y0 + $line($terminal)}]
        }
    }
}

# Metal 2 lines. The outer rows run the whole width. In the middle row each cell has its own
# collector and emitter piece, and the base line runs through.
set line_left 0.8
set line_right [expr {$width - 0.8}]
proc npn_line {j terminal x0 x1} {
    global npn_y0 npn_pitch line
    set y [expr {$npn_y0 + $j * $npn_pitch + $line($terminal)}]
    rect metal2 $x0 [expr {$y - 0.185}] $x1 [expr {$y + 0.185}]
}
foreach j {0 2} {
    foreach terminal {col base emit} {npn_line $j $terminal $line_left $line_right}
}
npn_line 1 base $line_left $line_right
lassign [npn_origin 1 1] q1_x q1_y
foreach terminal {col emit} {
    npn_line 1 $terminal $line_left [expr {$npn_x0 + $npn_size + 0.6}]
    npn_line 1 $terminal [expr {$npn_x0 + 2 * $npn_pitch - 0.6}] $line_right
}
npn_line 1 col [expr {$q1_x + 0.5}] [expr {$q1_x + $npn_size - 0.5}]

# Metal 3 verticals with via2 on the lines they meet
proc via23 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    cut via2 $x $y 0.28 0.28
    rect metal3 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
}
proc riser {x y0 y1} {
    rect metal3 [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
}
proc npn_riser {x y_bottom taps} {
    global npn_y0 npn_pitch line
    set ys {}
    foreach {j terminal} $taps {
        set y [expr {$npn_y0 + $j * $npn_pitch + $line($terminal)}]
        via23 $x $y
        lappend ys $y
    }
    riser $x [tcl::mathfunc::min $y_bottom {*}$ys] [expr {[tcl::mathfunc::max {*}$ys] + 0.205}]
}

# RESISTOR ROW
# 21 units of 25 kOhm and two end dummies, drawn across the block and stacked at a 0.83 um pitch.
# Bottom to top (X a dummy):
#   X RT5 RD1 RT1 RL5 RP2 RL4 RT2 RD2 RT4 RL3 RT3 RD3 RT6 RL2 RT7 RD5 RP1 RD4 RT8 RL1 RT9 X
# The divider takes the odd places from the middle (offsets -9 to 9) and the emitter string the even
# ones. RD and RL each sum their offsets to 1 and their squared offsets to 165, so the divider holds
# its ratio under a linear or a quadratic gradient. RP sits at -6 and 6, where its mean squared offset
# (36) is close to that of RT (41), and RT holds the middle.
set r_pitch 0.83
set r_count 23
set r_centre 32.535
set r_pad_inner 12.915
set r_pad_outer 15.02
set row {X RT5 RD1 RT1 RL5 RP2 RL4 RT2 RD2 RT4 RL3 RT3 RD3 RT6 RL2 RT7 RD5 RP1 RD4 RT8 RL1 RT9 X}

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr l 25.94 nx $r_count guard 0 full_metal 1
select cell xr
rotate 90
lassign [sky130::getbox] bx0 by0 bx1 by1
set dx [expr {$centre - ($bx0 + $bx1) / 2.0}]
set dy [expr {$r_centre - ($by0 + $by1) / 2.0}]
if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
select clear
set r_bottom [expr {$r_centre - ($by1 - $by0) / 2.0}]
set r_top [expr {$r_centre + ($by1 - $by0) / 2.0}]

proc unit_y {k} {
    global r_centre r_pitch r_count
    return [expr {$r_centre + ($k - ($r_count - 1) / 2.0) * $r_pitch}]
}

# Strap columns beside the heads, numbered outward from the pads on each side
proc column_x {side k} {
    global centre r_pad_outer
    set offset [expr {$r_pad_outer + 0.45 + 0.72 * $k}]
    return [expr {$side eq "L" ? $centre - $offset : $centre + $offset}]
}

# Head of unit k out to a column, via1 there
proc head_to_column {side k column} {
    global centre r_pad_outer
    set y [unit_y $k]
    set x [column_x $side $column]
    set pad [expr {$side eq "L" ? $centre - $r_pad_outer : $centre + $r_pad_outer}]
    rect metal1 [expr {min($x, $pad)}] [expr {$y - 0.125}] [expr {max($x, $pad)}] [expr {$y + 0.125}]
    via12 $x $y
}

# SERIES STRINGS
# Each string is its start net, its units in order, the net of a tap after a unit, and the side of
# its first link. Links alternate sides down the string, and the last unit ends on VSS.
set strings {
    {vpp_on {RD1 RD2 RD3 RD4 RD5 RL1 RL2 RL3 RL4 RL5} {4 base} L}
    {q2_emit {RP1 RP2 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9} {1 emit} R}
}
set going_up {base emit q2_emit}
set going_down {vpp_on}
set other(L) R
set other(R) L

# Links as {side low high net heads}; low and high in places, -1 and 23 past the row's ends
set links {}
set vss_heads(L) {0 22}
set vss_heads(R) {0 22}
foreach string $strings {
    lassign $string start units taps side
    set places {}
    foreach unit $units {lappend places [lsearch $row $unit]}
    set first [lindex $places 0]
    set entry $other($side)
    lappend links [list $entry [expr {$start in $going_down ? -1 : $first}] \
        [expr {$start in $going_up ? $r_count : $first}] $start [list $first]]
    array set tap $taps
    for {set k 0} {$k < [llength $places] - 1} {incr k} {
        set a [lindex $places $k]
        set b [lindex $places [expr {$k + 1}]]
        set net [expr {[info exists tap($k)] ? $tap($k) : "[lindex $units $k]_[lindex $units [expr {$k + 1}]]"}]
        set high [expr {$net in $going_up ? $r_count : max($a, $b)}]
        lappend links [list $side [expr {min($a, $b)}] $high $net [list $a $b]]
        set side $other($side)
    }
    array unset tap
    lappend vss_heads($side) [lindex $places end]
}

# Columns: VSS innermost on the left. On the right vpp_on takes the innermost column, so that it can
# leave under the row without crossing another, and VSS the next. The rest go first fit, lowest first.
set busy(L,0) {{-1 23}}
set busy(R,0) {}
set busy(R,1) {{-1 23}}
set vss_column(L) 0
set vss_column(R) 1
proc fits {key low high} {
    global busy
    if {![info exists busy($key)]} {return 1}
    foreach span $busy($key) {
        lassign $span l h
        if {$low <= $h && $high >= $l} {return 0}
    }
    return 1
}
set ordered {}
foreach link $links {
    if {[lindex $link 3] eq "vpp_on"} {
        set column 0
        lappend busy(R,0) [lrange $link 1 2]
        lappend ordered [concat $link $column]
    }
}
foreach link [lsort -integer -index 1 $links] {
    lassign $link side low high net
    if {$net eq "vpp_on"} continue
    for {set column 0} {![fits $side,$column $low $high]} {incr column} {}
    lappend busy($side,$column) [list $low $high]
    lappend ordered [concat $link $column]
}

set band_top [expr {$r_top - 0.1}]
set band_bottom [expr {$r_bottom - 0.6}]
foreach link $ordered {
    lassign $link side low high net heads column
    puts "strap $net side $side places $low to $high column $column"
    foreach k $heads {head_to_column $side $k $column}
    set x [column_x $side $column]
    set y0 [expr {$low < 0 ? $band_bottom : [unit_y $low]}]
    set y1 [expr {$high >= $r_count ? $band_top : [unit_y $high]}]
    rect metal2 [expr {$x - 0.185}] [expr {$y0 - 0.215}] [expr {$x + 0.185}] [expr {$y1 + 0.215}]
    set strap_x($net) $x
    if {$high >= $r_count} {via23 $x $band_top}
}

# VSS columns, joined across the row on metal 4
foreach side {L R} {
    set x [column_x $side $vss_column($side)]
    foreach k $vss_heads($side) {head_to_column $side $k $vss_column($side)}
    rect metal2 [expr {$x - 0.185}] [expr {[unit_y 0] - 0.215}] [expr {$x + 0.185}] [expr {[unit_y 22] + 0.215}]
    set vss_x($side) $x
}
set vss_join_y [unit_y 11]
foreach side {L R} {via_stack $vss_x($side) $vss_join_y 0.32 0.32 metal2 metal4}
rect metal4 [expr {$vss_x(L) - 0.3}] [expr {$vss_join_y - 0.3}] [expr {$vss_x(R) + 0.3}] [expr {$vss_join_y + 0.3}]

# ARRAY TO ROW
# base, emit and q2_emit rise from their left columns on metal 3. Q1's emitter reaches its riser over
# metal 4. col2 is tied on both sides of the array, and col1 and col2 go down to the mirrors from the
# middle column.
npn_riser $strap_x(base) $band_top {0 base 1 base 2 base}
npn_riser $strap_x(q2_emit) $band_top {0 emit 1 emit 2 emit}
set emit_y [expr {$q1_y + $line(emit)}]
# The via3 sits right of the riser, clear of the q2_emit riser beside it.
set jog_y [expr {$emit_y + 1.2}]
set jog_x [expr {$strap_x(emit) + 0.3}]
riser $strap_x(emit) $band_top [expr {$jog_y + 0.25}]
rect metal3 [expr {$strap_x(emit) - 0.205}] [expr {$jog_y - 0.25}] [expr {$jog_x + 0.25}] [expr {$jog_y + 0.25}]
cut via3 $jog_x $jog_y 0.32 0.32
via_stack [expr {$q1_x + 4.31}] $emit_y 0.32 0.32 metal2 metal4
rect metal4 [expr {$q1_x + 4.01}] [expr {$emit_y - 0.3}] [expr {$q1_x + 4.61}] [expr {$jog_y + 0.3}]
rect metal4 [expr {$jog_x - 0.3}] [expr {$jog_y - 0.3}] [expr {$q1_x + 4.61}] [expr {$jog_y + 0.3}]
set col2_left [expr {$npn_x0 + 6.0}]
set col2_right [expr {$npn_x0 + 2 * $npn_pitch + 6.0}]
npn_riser $col2_left $npn_y0 {0 col 1 col 2 col}
npn_riser $col2_right $npn_y0 {0 col 1 col 2 col}
npn_riser [expr {$npn_x0 + 2 * $npn_pitch + 2.6}] $npn_y0 {0 emit 1 emit 2 emit}

# LOGIC
# Enable buffer, NOR and the level-down pull-up as a row cell in the lower left corner, its rows
# carried on to the HV NMOS on the right.
set cell(row1) 2.8
row_frame 12.2 8.8
column 1.4 {nfet_01v8 xme2 1 0.15 VSS {EN 1} {en_bar 2}} {pfet_01v8 xme1 2 0.35 VDD {EN 1} {en_bar 2}}
column 3.0 {nfet_01v8 xme4 1 0.15 VSS {en_bar 2} {en_buf 3}} {pfet_01v8 xme3 2 0.35 VDD {en_bar 2} {en_buf 3}}
column 4.6 {nfet_01v8 xma3 1 0.15 VSS {ok_bar 4} {VPP_OK 1}} {pfet_01v8 xma1 2 0.15 VDD {ok_bar 4} {nor_mid 5}}
column 6.2 {nfet_01v8 xma4 1 0.15 VSS {en_bar 2} {VPP_OK 1}} {pfet_01v8 xma2 2 0.15 {nor_mid 5} {en_bar 2} {VPP_OK 1}}

# MZ alone in its column, gate down to the VSS rail. Its drain steps out past the gate contact
# before it drops to the ok_bar row.
set mz_x 9.4
row_device xmz pfet_01v8 $mz_x 0.42 4
set mz_bottom [expr {$cell(p_top) - 0.42}]
rect metal1 [expr {$mz_x - 2.26}] $mz_bottom [expr {$mz_x - 2.03}] [expr {$cell(height) - 0.2}]
rect metal1 [expr {$mz_x + 2.03}] $mz_bottom [expr {$mz_x + 2.7}] $cell(p_top)
rect metal1 [expr {$mz_x + 2.45}] [expr {[row_y 4] - 0.22}] [expr {$mz_x + 2.7}] $cell(p_top)
row_via ok_bar 4 [expr {$mz_x + 2.575}]
rect metal1 [expr {$mz_x - 0.3}] 0.2 [expr {$mz_x + 0.3}] [expr {$mz_bottom - 0.205}]

# HV NMOS
# One row on a p-tap strip, gate contacts on top. Sources drop to the VSS rail; a drain steps out
# past the gate contact, then rises to its track.
set hv_bottom 1.3
array set track {compare 6.3 q2_copy 6.9 en_hv 7.5}
proc hv_nmos {name w l x source_side drain_net gate_y} {
    global hv_bottom track
    place_centered sky130_fd_pr__nfet_g5v0d10v5 $name [list w $w l $l nf 1 guard 0 full_metal 1 topc 1 botc 0] \
        $x [expr {$hv_bottom + $w / 2.0 + 0.175}]
    set top [expr {$hv_bottom + $w}]
    set sign [expr {$source_side eq "left" ? 1 : -1}]
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    # source
    set xs [expr {$x - $sign * ($inner + $outer) / 2.0}]
    rect metal1 [expr {$xs - 0.115}] 0.2 [expr {$xs + 0.115}] $top
    # drain
    set xd0 [expr {$x + $sign * $inner}]
    set xd1 [expr {$x + $sign * ($outer + 0.6)}]
    set xr [expr {$x + $sign * ($outer + 0.475)}]
    rect metal1 [expr {min($xd0, $xd1)}] [expr {$top - min($w, 0.3)}] [expr {max($xd0, $xd1)}] $top
    rect metal1 [expr {$xr - 0.125}] [expr {$top - min($w, 0.3)}] [expr {$xr + 0.125}] [expr {$track($drain_net) + 0.2}]
    via12 $xr $track($drain_net)
    # gate
    rect metal1 [expr {$x - 0.215}] [expr {$top + 0.16}] [expr {$x + 0.215}] [expr {$gate_y + 0.185}]
    via12 $x $gate_y
    return [list $xr $x]
}
set mk [hv_nmos xmk 0.42 1 13.9 left compare [row_y 2]]
set track(ok_bar) [row_y 4]
set mo [hv_nmos xmo 1 0.5 16.35 left ok_bar $track(compare)]
set mg [hv_nmos xmg 2 0.5 18.4 left en_hv [row_y 3]]
set mn2 [hv_nmos xmn2 4 2 21.4 left compare $track(q2_copy)]
set mn1 [hv_nmos xmn1 4 2 25.2 left q2_copy $track(q2_copy)]

# HV p-tap strip under the VSS rail
rect mvpsd 13.0 0.18 27.4 0.52
rect locali 13.0 0.18 27.4 0.52
rect mvpsc 13.2 0.18 27.2 0.52
rect mcon 13.2 0.255 27.2 0.445
rect metal1 12.2 0 27.4 $cell(rail)

# Logic rows carried to the HV gates and drains
lappend reach(en_bar,2) [lindex $mk 1]
lappend reach(en_buf,3) [lindex $mg 1]
lappend reach(ok_bar,4) [lindex $mo 0]
row_tracks

# HV WELL
# One n-well on VPP with an n-tap ring in local interconnect, so that metal 1 crosses it freely.
# MT with MH above it on the left, then MM3 MM1 MM2 MM4. Every gate contact is on top, and sources and
# drains meet their metal 2 tracks through via1 on their columns.
set well {0.6 10.8 20.6 21.73}
lassign $well wx0 wy0 wx1 wy1
rect nwell $wx0 $wy0 $wx1 $wy1
foreach {x0 y0 x1 y1} [list [expr {$wx0 + 0.33}] [expr {$wy0 + 0.33}] [expr {$wx1 - 0.33}] [expr {$wy0 + 0.83}] \
                            [expr {$wx0 + 0.33}] [expr {$wy1 - 0.83}] [expr {$wx1 - 0.33}] [expr {$wy1 - 0.33}] \
                            [expr {$wx0 + 0.33}] [expr {$wy0 + 0.33}] [expr {$wx0 + 0.83}] [expr {$wy1 - 0.33}] \
                            [expr {$wx1 - 0.83}] [expr {$wy0 + 0.33}] [expr {$wx1 - 0.33}] [expr {$wy1 - 0.33}]] {
    rect mvnsd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect mvnsc [expr {$x0 + 0.2}] $y0 [expr {$x1 - 0.2}] $y1
    } else {
        rect mvnsc $x0 [expr {$y0 + 0.2}] $x1 [expr {$y1 - 0.2}]
    }
}
set ring_x [expr {$wx1 - 0.58}]   ;# middle of the ring's right side

array set well_track {vpp 12.6 compare 13.3 q2_copy 14.0 vpp_on 16.0}
set p_bottom 12.1

proc hv_pmos {name w l nf x} {
    global p_bottom
    place_centered sky130_fd_pr__pfet_g5v0d10v5 $name [list w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 0] \
        $x [expr {$p_bottom + $w / 2.0 + 0.1}]
}

# MT, four fingers of W 5: sources on the even columns, vpp_on on the odd ones
set mt_x 4.0
hv_pmos xmt 5 0.5 4 $mt_x
set mt_top [expr {$p_bottom + 5}]
foreach k {0 1 2 3 4} {
    set x [expr {$mt_x + ($k - 2) * 0.79}]
    via12 $x [expr {$k % 2 ? $well_track(vpp_on) : $well_track(vpp)}]
}
rect metal2 [expr {$mt_x - 0.79 - 0.215}] [expr {$well_track(vpp_on) - 0.185}] [expr {$mt_x + 0.79 + 0.215}] [expr {$well_track(vpp_on) + 0.185}]
set mt_bar [list [expr {$mt_x - 1.7}] [expr {$mt_top + 0.16}] [expr {$mt_x + 2.26}] [expr {$mt_top + 0.39}]]
rect metal1 {*}$mt_bar

# MH above MT: drain down onto MT's gate bar (en_hv), source down to the VPP track
set mh_y0 18.3
place_centered sky130_fd_pr__pfet_g5v0d10v5 xmh {w 1 l 4 nf 1 guard 0 full_metal 1 topc 1 botc 0} \
    $mt_x [expr {$mh_y0 + 0.5 + 0.1}]
rect metal1 [expr {$mt_x + 2.03}] [lindex $mt_bar 1] [expr {$mt_x + 2.26}] [expr {$mh_y0 + 1}]
rect metal1 [expr {$mt_x - 2.26}] [expr {$well_track(vpp) - 0.2}] [expr {$mt_x - 2.03}] [expr {$mh_y0 + 1}]
via12 [expr {$mt_x - 2.145}] $well_track(vpp)
rect metal1 [expr {$mt_x - 2.36}] [expr {$well_track(vpp) - 0.185}] [expr {$mt_x - 1.365}] [expr {$well_track(vpp) + 0.185}]
set mh_gate_y [expr {$mh_y0 + 1 + 0.275}]

# Mirrors, W 8 L 2 each: MM3 MM1 | MM2 MM4. Columns left and right of each: compare VPP, VPP col1,
# col2 VPP, VPP q2_copy.
set mm_y [expr {$p_bottom + 8}]
set gate_bar_y0 [expr {$mm_y + 0.205}]
set gate_bar_y1 [expr {$mm_y + 0.6}]
set gate_via_y [expr {$mm_y + 0.42}]
foreach {name x left right} {xmm3 8.0 compare vpp xmm1 11.3 vpp col1 xmm2 14.6 col2 vpp xmm4 17.9 vpp q2_copy} {
    hv_pmos $name 8 2 1 $x
    set mm($name) $x
    foreach net [list $left $right] side {-1 1} {
        set xc [expr {$x + $side * 1.145}]
        if {$net in {col1 col2}} {
            via12 $xc [expr {$mm_y - 0.3}]
            rect metal2 [expr {$xc - 0.185}] [expr {$mm_y - 0.3}] [expr {$xc + 0.185}] [expr {$gate_via_y + 0.23}]
        } else {
            via12 $xc $well_track($net)
        }
    }
}
# gate bars and the diode strips of col1 and col2
foreach {a b} {xmm3 xmm1 xmm2 xmm4} {
    rect metal1 [expr {$mm($a) - 0.98}] $gate_bar_y0 [expr {$mm($b) + 0.98}] $gate_bar_y1
    foreach name [list $a $b] {via12 $mm($name) $gate_via_y}
}
set strip(col1) [list [expr {$mm(xmm3) - 0.98}] [expr {$mm(xmm1) + 1.33}]]
set strip(col2) [list [expr {$mm(xmm2) - 1.33}] [expr {$mm(xmm4) + 0.98}]]
foreach net {col1 col2} {
    lassign $strip($net) x0 x1
    rect metal2 $x0 [expr {$gate_via_y - 0.23}] $x1 [expr {$gate_via_y + 0.23}]
}

# Well tracks
set compare_x 6.3
set q2_copy_x 19.6
set vpp_plate_x 24.4
rect metal2 [expr {$mt_x - 2.36}] [expr {$well_track(vpp) - 0.2}] [expr {$vpp_plate_x + 0.2}] [expr {$well_track(vpp) + 0.2}]
rect metal2 [expr {$compare_x - 0.2}] [expr {$well_track(compare) - 0.185}] [expr {$mm(xmm3) - 1.145 + 0.2}] [expr {$well_track(compare) + 0.185}]
rect metal2 [expr {$mm(xmm4) + 1.145 - 0.2}] [expr {$well_track(q2_copy) - 0.185}] [expr {$q2_copy_x + 0.2}] [expr {$well_track(q2_copy) + 0.185}]
# ring tap onto the VPP track
rect metal1 [expr {$ring_x - 0.215}] [expr {$well_track(vpp) - 0.3}] [expr {$ring_x + 0.215}] [expr {$well_track(vpp) + 0.3}]
rect mcon [expr {$ring_x - 0.085}] [expr {$well_track(vpp) - 0.25}] [expr {$ring_x + 0.085}] [expr {$well_track(vpp) - 0.08}]
via12 $ring_x $well_track(vpp)

# RISERS THROUGH THE BOTTOM BAND
# compare and q2_copy from the HV NMOS tracks to the mirrors, en_hv up to MT's gate bar
foreach {net x y0 y1} [list compare $compare_x $track(compare) $well_track(compare) \
                            q2_copy $q2_copy_x $track(q2_copy) $well_track(q2_copy)] {
    via23 $x $y0
    via23 $x $y1
    riser $x $y0 $y1
}
set en_hv_x 5.2
set en_hv_y [expr {$mt_top + 0.5}]
via23 $en_hv_x $track(en_hv)
riser $en_hv_x $track(en_hv) $en_hv_y
via12 $en_hv_x $en_hv_y
via23 $en_hv_x $en_hv_y
foreach {net x} [list compare [lindex $mn2 0] q2_copy [lindex $mn1 0] en_hv [lindex $mg 0]] {
    set x0 [expr {$net eq "compare" ? $compare_x : ($net eq "q2_copy" ? $q2_copy_x : $en_hv_x)}]
    rect metal2 [expr {$x0 - 0.2}] [expr {$track($net) - 0.185}] [expr {$x + 0.215}] [expr {$track($net) + 0.185}]
}

# VSS from the left strap column of the resistor row down to the rail, picking up MH's gate
set vss_riser_x $vss_x(L)
set vss_riser_top [expr {[unit_y 0] + 0.1}]
via12 $vss_riser_x 0.24
via23 $vss_riser_x 0.24
via23 $vss_riser_x $vss_riser_top
via12 $vss_riser_x $mh_gate_y
via23 $vss_riser_x $mh_gate_y
riser $vss_riser_x 0.24 $vss_riser_top

# vpp_on leaves the right column under the row and comes down onto MT's drains
set jog_y $band_bottom
set drain_x [expr {$mt_x - 0.79}]
rect metal2 [expr {$drain_x - 0.185}] $well_track(vpp_on) [expr {$drain_x + 0.185}] [expr {$jog_y + 0.2}]
rect metal2 [expr {$drain_x - 0.185}] [expr {$jog_y - 0.2}] [expr {$strap_x(vpp_on) + 0.185}] [expr {$jog_y + 0.2}]

# MIRROR GATES FROM THE ARRAY
# col1 leaves Q1's collector and turns left above the well onto the MM3 MM1 strip; col2 leaves the
# lower row of collectors onto the MM2 MM4 strip.
set col1_x 16.0
set col2_x 18.5
set turn_y 22.3
set col1_drop 10.0
npn_riser $col1_x $turn_y {1 col}
rect metal3 [expr {$col1_drop - 0.205}] [expr {$turn_y - 0.205}] [expr {$col1_x + 0.205}] [expr {$turn_y + 0.205}]
riser $col1_drop $gate_via_y $turn_y
via23 $col1_drop $gate_via_y
npn_riser $col2_x $gate_via_y {0 col}
via23 $col2_x $gate_via_y

# MIM CAPACITOR
# CS, 12 x 12 um, right of the well. Its bottom plate on metal 3 is VPP, fed by the VPP rail through
# via3 under the plate's lower edge and passed on to the well's VPP track through via2. The top
# plate is col1, joined on metal 4 at the turn of the col1 riser.
set cap {26.3 10.4 38.3 22.4}
lassign $cap cx0 cy0 cx1 cy1
rect metal3 [expr {$vpp_plate_x - 0.4}] 8.6 38.6 [expr {$cy1 + 0.2}]
rect mimcap $cx0 $cy0 $cx1 $cy1
rect metal4 [expr {$cx0 - 0.1}] [expr {$cy0 - 0.1}] [expr {$cx1 + 0.1}] [expr {$cy1 + 0.1}]
for {set y [expr {$cy0 + 1.0}]} {$y < $cy1 - 0.5} {set y [expr {$y + 4.0}]} {
    rect mimcc [expr {$cx0 + 0.5}] $y [expr {$cx1 - 0.5}] [expr {$y + 0.32}]
}
cut via3 $col1_x $turn_y 0.32 0.32
rect metal4 [expr {$col1_x - 0.3}] [expr {$turn_y - 0.3}] [expr {$cx0 + 0.2}] [expr {$turn_y + 0.3}]
cut via2 $vpp_plate_x $well_track(vpp) 0.28 0.28

# VPP RAIL
# 4.5 um of metal 4 from the lower edge up to the plate
set rail {34.0 0 38.5 9.9}
rect metal4 {*}$rail
for {set x 34.4} {$x < 38.2} {set x [expr {$x + 0.7}]} {
    cut via3 $x 9.25 0.32 0.32
}

# PORTS
# All on the lower edge: VDD from the logic rail and EN and VPP_OK from row 1 on metal 2, VSS on the
# metal 1 rail, VPP on its metal 4 rail.
via12 0.35 [expr {$cell(height) - 0.24}]
rect metal2 0.165 0 0.535 [expr {$cell(height) - 0.055}]
rect metal2 1.215 0 1.585 [row_y 1]
rect metal2 5.615 0 5.985 [row_y 1]
port_label VDD metal2 0.35 0.1
port_label EN metal2 1.4 0.1
port_label VPP_OK metal2 5.8 0.1
port_label VSS metal1 12.6 0.24
port_label VPP metal4 36.25 0.2

finish_cell fuse_vppdet
quit -noprompt
