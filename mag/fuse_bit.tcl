drc off
snap internal
source mag/layout_procs.tcl
source mag/cell_procs.tcl

read_leaf fuse_switch_hv
cellname create fuse_bit
load fuse_bit

# TILE
# The bank abuts copies side by side at the pitch, and mirrors the second row about the top edge, so
# that the two SL tracks form one trunk. Every horizontal rail crosses the whole cell.
set pitch 25.0
set height 40.0
set channel {0.0 6.0}       ;# free of metal 3, via2 and via3: the upper row's pins run down here
set vss_rail {0.0 0.48}     ;# metal 1
set vdd_rail {7.72 8.2}     ;# metal 1
set vpp_rail {14.2 18.4}    ;# metal 4, over the driver's sources
set sl_track {38.0 40.0}    ;# metal 4, along the top edge
set fuse_pin {18.3 22.1}    ;# metal 3 trunk from the bottom edge to the read switch
set sel_x 7.4               ;# SEL and PGM drop to the bottom edge on metal 3
set pgm_x 11.9

# PROGRAM CURRENT
# Every strap and via level from the VPP rail through the driver to the FUSE pin is sized for 25 mA by
# the kit's DC average current-density figures at a junction temperature of 90 C, from the
# sky130_fd_sc_hd technology LEF: metal 1 and 2 2.8 mA/um, metal 3 and 4 6.8 mA/um, mcon 0.36 mA,
# via1 0.29 mA, via2 and via3 0.48 mA a cut. So 25 mA needs 3.7 um of metal 3 or 4, 8.9 um of metal 1
# or 2, and 70 mcon, 87 via1 and 53 via2 or via3 cuts in parallel. A 10 us pulse stays under a DC
# average.

# RAILS
foreach {layer rail} [list metal1 $vss_rail metal1 $vdd_rail metal4 $vpp_rail metal4 $sl_track] {
    rect $layer 0 [lindex $rail 0] $pitch [lindex $rail 1]
}
port_label VSS metal1 1.5 [expr {[lindex $vss_rail 1] / 2}]
port_label VDD metal1 1.5 [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
port_label VPP metal4 1.0 [expr {([lindex $vpp_rail 0] + [lindex $vpp_rail 1]) / 2}]
port_label SL metal4 1.0 [expr {([lindex $sl_track 0] + [lindex $sl_track 1]) / 2}]

# INPUT BUFFERS
# A thin-oxide row in the rails' frame: NMOS above VSS, PMOS under VDD, metal 2 rows between. MS1 is
# drawn as two 1 um fingers, so that every column holds one NMOS under one PMOS.
set cell(row1) 2.8
set cell(width) $pitch
set cell(height) [lindex $vdd_rail 1]
set cell(p_top) [expr {$cell(height) - $cell(n_bottom)}]
set thin_well {6.4 16.0}
rect nwell [lindex $thin_well 0] $cell(well_bottom) [lindex $thin_well 1] $cell(height)
foreach {diffusion contact x0 x1 y0 y1} [list \
    psd psc 0.32 [expr {$pitch - 0.32}] $cell(tap_low) $cell(tap_high) \
    nsd nsc [expr {[lindex $thin_well 0] + 0.32}] [expr {[lindex $thin_well 1] - 0.32}] \
        [expr {$cell(height) - $cell(tap_high)}] [expr {$cell(height) - $cell(tap_low)}]] {
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.2}] $y0 [expr {$x1 - 0.2}] $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    rect mcon [expr {$x0 + 0.2}] [expr {$yc - 0.095}] [expr {$x1 - 0.2}] [expr {$yc + 0.095}]
}

# Rows: 1 sel_buf and pgm_buf, 2 sel_bar and pgm_bar, 3 SEL and PGM
column 7.4 {nfet_01v8 xms2 1 0.15 VSS {SEL 3} {sel_bar 2}} {pfet_01v8 xms1a 1 0.35 VDD {SEL 3} {sel_bar 2}}
column 8.9 {nfet_01v8 xms4a 1.5 0.15 VSS {sel_bar 2} {sel_buf 1}} {pfet_01v8 xms1b 1 0.35 VDD {SEL 3} {sel_bar 2}}
column 10.4 {nfet_01v8 xms4b 1.5 0.15 VSS {sel_bar 2} {sel_buf 1}} {pfet_01v8 xms3 0.42 0.35 VDD {sel_bar 2} {sel_buf 1}}
column 11.9 {nfet_01v8 xmp2 0.42 0.35 VSS {PGM 3} {pgm_bar 2}} {pfet_01v8 xmp1 0.84 0.35 VDD {PGM 3} {pgm_bar 2}}
column 13.4 {nfet_01v8 xmp4a 1.5 0.15 VSS {pgm_bar 2} {pgm_buf 1}} {pfet_01v8 xmp3a 3 0.35 VDD {pgm_bar 2} {pgm_buf 1}}
column 14.9 {nfet_01v8 xmp4b 1.5 0.15 VSS {pgm_bar 2} {pgm_buf 1}} {pfet_01v8 xmp3b 3 0.35 VDD {pgm_bar 2} {pgm_buf 1}}

# The select nets leave to the left and rise through the channel on metal 2, pgm_buf leaves to the right.
set riser(sel_buf) 2.45
set riser(sel_bar) 3.35
set riser(pgm_buf) 24.7
lappend reach(sel_buf,1) $riser(sel_buf)
lappend reach(sel_bar,2) $riser(sel_bar)
lappend reach(pgm_buf,1) $riser(pgm_buf)
row_tracks
net_label pgm_bar metal2 13.4 [row_y 2]

foreach {name x} [list SEL $sel_x PGM $pgm_x] {
    via_stack $x [row_y 3] 0.28 0.28 metal2 metal3
    wire metal3 0.3 $x [row_y 3] $x 0.15
    port_label $name metal3 $x 0.2
}

# DRIVER
# MD, W 91 L 0.5 as fourteen 6.5 um fingers, and its weak hold MH above it share one n-well on VPP inside
# an n+ ring. Columns run at a 0.79 um pitch from x = md_x0: the even ones are VPP, the odd ones FUSE.
set md_origin {6.25 11.1}
set md_x0 6.575
set md_pitch 0.79
set md_diff {11.91 18.41}
lassign $md_origin ox oy
place_centered sky130_fd_pr__pfet_g5v0d10v5 xmd {w 6.5 l 0.5 nf 14 guard 0 full_metal 1 topc 1 botc 0} \
    [expr {$ox + 5.855}] [expr {$oy + 4.155}]

# Each column carries two fingers' share, 3.6 mA. Metal 1, 2 and 3 are stacked over its whole length
# and joined by via1 and via2 along it, so they share the current by sheet resistance: metal 3 takes
# 64%, 4.6 mA/um, and metal 1 and 2 1.7 mA/um each. The FUSE columns run down into the spine, the VPP
# columns meet the VPP rail through via3 where it crosses them. Counted in the GDS, the FUSE columns
# hold 126 mcon, 140 via1 and 112 via2 cuts, the VPP columns 144 mcon, 160 via1, 128 via2 and 80 via3.
set spine {7.3 11.0}        ;# metal 3, 3.7 um tall, carries the 25 mA to the trunk
lassign $md_diff d0 d1
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {$md_x0 + $k * $md_pitch}]
    rect metal1 [expr {$x - 0.13}] $d0 [expr {$x + 0.13}] $d1
    rect via1 [expr {$x - 0.13}] [expr {$d0 + 0.06}] [expr {$x + 0.13}] [expr {$d1 - 0.06}]
    rect metal2 [expr {$x - 0.245}] $d0 [expr {$x + 0.245}] $d1
    rect via2 [expr {$x - 0.14}] [expr {$d0 + 0.1}] [expr {$x + 0.14}] [expr {$d1 - 0.1}]
    if {$k % 2} {
        rect metal3 [expr {$x - 0.245}] [lindex $spine 1] [expr {$x + 0.245}] $d1
    } else {
        rect metal3 [expr {$x - 0.245}] [expr {[lindex $spine 1] + 0.45}] [expr {$x + 0.245}] $d1
        rect via3 [expr {$x - 0.16}] [expr {[lindex $vpp_rail 0] + 0.1}] [expr {$x + 0.16}] \
            [expr {[lindex $vpp_rail 1] - 0.1}]
    }
}
rect metal3 [expr {$md_x0 + $md_pitch - 0.245}] [lindex $spine 0] [lindex $fuse_pin 1] [lindex $spine 1]

# Gate contacts joined into drive on metal 1
set drive_bar {18.615 18.905}
rect metal1 [expr {$md_x0 + 0.145}] [lindex $drive_bar 0] [expr {$md_x0 + 13 * $md_pitch + 0.645}] [lindex $drive_bar 1]
net_label drive metal1 [expr {$md_x0 + 7 * $md_pitch + 0.4}] 18.76

# MH: source on the ring, drain down to the gate bar, gate up to the p+ ring
place_centered sky130_fd_pr__pfet_g5v0d10v5 xmh {w 1 l 4 nf 1 guard 0 full_metal 1 topc 1 botc 0} 9.07 20.155
rect metal1 5.8 19.75 7.04 20.35
rect metal1 11.1 [lindex $drive_bar 0] 11.33 19.6
rect metal1 8.85 20.765 9.25 21.1
via_stack 9.05 20.93 0.26 0.26 metal1 metal2
rect metal2 8.9 20.8 9.2 23.3
via_stack 9.05 23.13 0.26 0.26 metal1 metal2

# n+ ring on VPP, and the n-well round it
set n_ring {5.55 10.53 18.66 21.95}
set ring_width 0.5
proc ring {box diffusion contact} {
    global ring_width
    lassign $box x0 y0 x1 y1
    set w $ring_width
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + $w}]] [list $x0 [expr {$y1 - $w}] $x1 $y1] \
                      [list $x0 $y0 [expr {$x0 + $w}] $y1] [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + $w}]] [list $x0 [expr {$y1 - $w}] $x1 $y1]] {
        lassign $side a b c d
        rect $contact [expr {$a + 0.2}] $b [expr {$c - 0.2}] $d
        rect mcon [expr {$a + 0.2}] [expr {($b + $d) / 2 - 0.085}] [expr {$c - 0.2}] [expr {($b + $d) / 2 + 0.085}]
    }
    foreach side [list [list $x0 $y0 [expr {$x0 + $w}] $y1] [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect $contact $a [expr {$b + 0.7}] $c [expr {$d - 0.7}]
        rect mcon [expr {($a + $c) / 2 - 0.085}] [expr {$b + 0.7}] [expr {($a + $c) / 2 + 0.085}] [expr {$d - 0.7}]
    }
}
ring $n_ring mvnsd mvnsc
lassign $n_ring x0 y0 x1 y1
rect nwell [expr {$x0 - 0.33}] [expr {$y0 - 0.33}] [expr {$x1 + 0.33}] [expr {$y1 + 0.33}]
rect metal1 5.8 12.0 [expr {$md_x0 + 0.13}] 12.5

# p+ ring on VSS between the driver and everything else
set p_ring {4.12 9.1 20.09 23.38}
ring $p_ring mvpsd mvpsc

# FUSE TRUNK
# 3.8 um of metal 3 from the bottom edge past the spine to the read switch's A tracks. Above the spine
# it carries only the read current.
lassign $fuse_pin f0 f1
rect metal3 $f0 0.0 $f1 32.85
port_label FUSE metal3 [expr {($f0 + $f1) / 2}] 0.2

# READ SWITCH
# fuse_switch_hv, its A tracks under the trunk and its B tracks under the SL riser. Its ports in its
# own coordinates: A tracks at y 2.54, 5.54 and 8.54, B tracks at 4.04, 7.04 and 10.04, G at the top
# centre, VSS along the bottom.
set mr_origin {15.1 23.85}
lassign $mr_origin mx my
place xmr fuse_switch_hv [expr {$mx - 0.005}] [expr {$my - 0.005}]
foreach y {2.54 5.54 8.54} {
    rect via2 [expr {$f0 + 0.3}] [expr {$my + $y - 0.2}] [expr {$f1 - 0.3}] [expr {$my + $y + 0.2}]
}
set sl_riser {22.6 24.4}
lassign $sl_riser r0 r1
rect metal3 $r0 [expr {$my + 3.6}] $r1 $height
foreach y {4.04 7.04 10.04} {
    rect via2 [expr {$r0 + 0.2}] [expr {$my + $y - 0.2}] [expr {$r1 - 0.2}] [expr {$my + $y + 0.2}]
}
rect via3 [expr {$r0 + 0.2}] [expr {[lindex $sl_track 0] + 0.2}] [expr {$r1 - 0.2}] [expr {[lindex $sl_track 1] - 0.2}]

# VSS of the switch's ring down to the p+ ring
foreach x {16.0 18.0 20.0} {
    rect metal2 [expr {$x - 0.2}] 22.88 [expr {$x + 0.2}] [expr {$my + 0.3}]
    via_stack $x 23.13 0.26 0.26 metal1 metal2
}

# sel_buf over the switch to its gate
set g_x [expr {$mx + 4.945}]
set top_run 37.0
rect metal2 [expr {$riser(sel_buf) - 0.15}] [row_y 1] [expr {$riser(sel_buf) + 0.15}] [expr {$top_run + 0.15}]
rect metal2 [expr {$riser(sel_buf) - 0.15}] [expr {$top_run - 0.15}] [expr {$g_x + 0.3}] [expr {$top_run + 0.15}]
rect metal2 [expr {$g_x - 0.3}] [expr {$my + 12.0}] [expr {$g_x + 0.3}] [expr {$top_run + 0.15}]
net_label sel_buf metal2 $riser(sel_buf) 20.0

# BLEED
# MB left of the switch: drain to the switch's A column, source on its own ring, gate from sel_bar.
set mb_centre {13.0 29.0}
lassign $mb_centre bx by
place_centered sky130_fd_pr__nfet_g5v0d10v5 xmb {w 0.42 l 1 nf 1 guard 1 full_metal 1 topc 1 botc 0} $bx $by
set bo_x [expr {$bx - 1.315}]
set bo_y [expr {$by - 1.02}]
rect metal1 [expr {$bo_x + 1.845}] [expr {$bo_y + 0.655}] 15.0 [expr {$bo_y + 0.955}]
rect via1 14.6 [expr {$bo_y + 0.675}] 14.86 [expr {$bo_y + 0.935}]
rect metal2 14.57 [expr {$bo_y + 0.64}] [expr {$mx + 0.5}] [expr {$bo_y + 0.97}]
rect locali [expr {$bo_x - 0.085}] [expr {$bo_y + 0.7}] [expr {$bo_x + 0.755}] [expr {$bo_y + 1.0}]
rect mcon [expr {$bo_x + 0.1}] [expr {$bo_y - 0.085}] [expr {$bo_x + 0.7}] [expr {$bo_y + 0.085}]
rect metal1 [expr {$bo_x}] [expr {$bo_y - 0.145}] [expr {$bo_x + 0.8}] [expr {$bo_y + 0.145}]
via_stack [expr {$bo_x + 0.4}] $bo_y 0.26 0.26 metal1 metal2
rect metal2 [expr {$bo_x + 0.25}] 22.88 [expr {$bo_x + 0.55}] $bo_y
via_stack [expr {$bo_x + 0.4}] 23.13 0.26 0.26 metal1 metal2
rect metal1 [expr {$bo_x + 0.9}] [expr {$bo_y + 1.2}] [expr {$bo_x + 1.5}] [expr {$bo_y + 1.5}]
via_stack [expr {$bo_x + 1.2}] [expr {$bo_y + 1.35}] 0.26 0.26 metal1 metal2
rect metal2 [expr {$riser(sel_bar) - 0.15}] [row_y 2] [expr {$riser(sel_bar) + 0.15}] [expr {$bo_y + 1.5}]
rect metal2 [expr {$riser(sel_bar) - 0.15}] [expr {$bo_y + 1.2}] [expr {$bo_x + 1.35}] [expr {$bo_y + 1.5}]
net_label sel_bar metal2 $riser(sel_bar) 20.0

# GATE DRIVE
# MC under MG beside the trunk. MC's gate drops to the VDD rail, pull rises on metal 1 from MC's
# source to MG's drain, drive leaves MC's drain on metal 2 for the gate bar.
set mc_centre {23.6 11.6}
set mg_centre {23.6 15.91}
place_centered sky130_fd_pr__nfet_g5v0d10v5 xmc {w 2 l 0.5 nf 1 guard 1 full_metal 1 topc 0 botc 1} {*}$mc_centre
place_centered sky130_fd_pr__nfet_g5v0d10v5 xmg {w 2 l 0.5 nf 1 guard 1 full_metal 1 topc 1 botc 0} {*}$mg_centre
set cx [expr {[lindex $mc_centre 0] - 1.065}]
set cy [expr {[lindex $mc_centre 1] - 1.81}]
set gy [expr {[lindex $mg_centre 1] - 1.81}]
rect metal1 [expr {$cx + 0.835}] [lindex $vdd_rail 0] [expr {$cx + 1.295}] [expr {$cy + 0.805}]
rect metal1 [expr {$cx + 0.555}] [expr {$cy + 2.9}] [expr {$cx + 0.785}] [expr {$gy + 0.7}]
net_label pull metal1 [expr {$cx + 0.67}] [expr {$cy + 3.4}]
rect metal1 [expr {$cx + 1.315}] [expr {$cy + 1.6}] [expr {$cx + 1.615}] [expr {$cy + 2.4}]
via_stack [expr {$cx + 1.465}] [expr {$cy + 2.0}] 0.26 0.6 metal1 metal2
set drive_x 21.15
rect metal2 [expr {$drive_x - 0.15}] [expr {$cy + 1.85}] [expr {$cx + 1.6}] [expr {$cy + 2.15}]
rect metal2 [expr {$drive_x - 0.15}] [expr {$cy + 1.85}] [expr {$drive_x + 0.15}] [lindex $drive_bar 1]
rect metal2 16.85 [expr {[lindex $drive_bar 0] - 0.015}] [expr {$drive_x + 0.15}] [expr {[lindex $drive_bar 1] + 0.015}]
rect via1 16.97 [expr {[lindex $drive_bar 0] + 0.015}] 17.23 [expr {[lindex $drive_bar 1] - 0.015}]
rect metal1 [expr {$cx + 0.8}] [expr {$gy + 2.9}] [expr {$cx + 1.33}] [expr {$gy + 3.2}]
rect via1 [expr {$cx + 0.935}] [expr {$gy + 2.92}] [expr {$cx + 1.195}] [expr {$gy + 3.18}]
rect metal2 [expr {$cx + 0.9}] [expr {$gy + 2.9}] [expr {$riser(pgm_buf) + 0.15}] [expr {$gy + 3.2}]
rect metal2 [expr {$riser(pgm_buf) - 0.15}] [row_y 1] [expr {$riser(pgm_buf) + 0.15}] [expr {$gy + 3.2}]
net_label pgm_buf metal2 $riser(pgm_buf) 6.0
rect locali [expr {$cx + 1.375}] [expr {$gy + 1.5}] [expr {$cx + 2.215}] [expr {$gy + 1.9}]

# Rings of MC and MG to the p+ ring
foreach y [list $cy $gy] {
    rect mcon [expr {$cx - 0.085}] [expr {$y + 0.5}] [expr {$cx + 0.085}] [expr {$y + 3.1}]
    rect metal1 [expr {$cx - 0.115}] [expr {$y + 0.4}] [expr {$cx + 0.115}] [expr {$y + 3.2}]
}
rect metal1 19.8 13.6 [expr {$cx + 0.115}] 13.9
rect metal1 [expr {$cx - 0.115}] [expr {$cy + 3.0}] [expr {$cx + 0.115}] [expr {$gy + 0.6}]

# VSS from the bottom rail up the channel to the p+ ring
rect metal2 0.4 0.0 1.0 9.6
via_stack 0.7 0.24 0.34 0.26 metal1 metal2
rect metal1 0.4 9.1 4.62 9.6
via_stack 0.7 9.35 0.34 0.26 metal1 metal2

finish_cell fuse_bit
quit -noprompt
