drc off
units microns
snap internal
source mag/layout_procs.tcl

foreach cell {fuse_bias fuse_sense fuse_ladder fuse_switch fuse_schmitt fuse_latch fuse_buf} {
    read_leaf $cell
}
cellname create fuse_read
load fuse_read
record_open build/gds/fuse_read.straps

# FLOORPLAN
# Bottom to top: the input buffers with every pin on the bottom edge, the switches above their buffers
# with the SL and RL trunks over them, the ladder, then the sense stage (mirrored, so SL and RL leave
# it towards their own switches) and the bias. The Schmitt trigger and the latch sit in the empty
# corner under the sense stage's mirror, beside OUT.
set row_switch 9.2          ;# switches, mirrored so the gate faces its buffer
set row_ladder 18.3
set row_core 39.3
set slice 5.1               ;# buffer and switch pitch
set trunk_y 11.6            ;# SL and RL trunks on metal 5, over the switches
set band_y 17.2             ;# stacks between the switches and the ladder

set selects {}
for {set k 0} {$k < 8} {incr k} {
    lappend selects sel$k [expr {2.5 + $k * $slice}]
}
set taps {tap_nom 71.0 tap_lo 84.0 tap_hi 90.6}     ;# each under its own ladder tap
set controls {pd 48.0 srst 53.1 strobe 58.2}

foreach {name x} [concat $selects $taps $controls] {
    place xbuf_$name fuse_buf $x 0
}

# The buffers' n-wells are joined across the 0.5 um gaps, which are too narrow to keep them apart.
foreach group [list $selects $controls] {
    foreach {name x} [lrange $group 0 end-2] {
        rect nwell [expr {$x + 4.6}] 3.8 [expr {$x + $slice}] 8.2
    }
}
foreach {name x} $selects {
    place x$name fuse_switch $x $row_switch v
}
foreach {name x} $taps {
    place x$name fuse_switch $x $row_switch v
}
place xladder fuse_ladder 0.5 $row_ladder
place xsense fuse_sense 5.0 $row_core h
place xbias fuse_bias 79.2 $row_core v
place xschmitt fuse_schmitt 53.3 41.3
place xlatch fuse_latch 66.0 42.0

# Leaf port points, in each leaf's own coordinates
array set leaf_port {
    buf_a {0.45 2.8}  buf_y {3.9 2.8}  buf_yb {2.0 3.4}
    switch_a {1.4 2.35}  switch_b {3.1 4.75}  switch_g {2.515 6.87}
    sense_sl {3.2 -15.0}  sense_rl {-3.2 -15.0}  sense_out {1.6 -7.06}  sense_vclamp {-4.6 0.0}
    sense_pd {11.3 -7.75}  sense_srst {17.25 -12.0}  sense_pdb {36.68 12.3}
    sense_vdd_upper {-33.17 19.0}  sense_vdd_lower {-27.67 6.4}  sense_vss {-9.55 -10.52}
    ladder_sl {-76.59 -10.23}  ladder_rl {-73.26 -10.23}  ladder_tnom {-9.99 -10.23}
    ladder_vss {-3.33 -10.23}  ladder_tlo {3.33 -10.23}  ladder_thi {9.99 5.9}
    bias_vclamp {1.2 36.5}  bias_pd {55.8 40.1}  bias_pdb {56.6 40.1}
    bias_vss {70.8 40.3}
    schmitt_in {1.6 2.06}  schmitt_outb {5.7 1.46}  schmitt_vdd {8.1 7.16}  schmitt_vss {-0.85 -3.66}
    latch_db {0.8 4.15}  latch_en {3.2 3.55}  latch_dout {9.57 4.15}  latch_vdd {4.5 7.96}
    latch_vss {0.3 0.24}
}
proc pin {instance port} {
    global leaf_port
    return [at $instance {*}$leaf_port($port)]
}

# ROW RAILS
set right_edge 165.0
rect metal1 2.5 0.0 162.5 0.48
rect metal1 2.5 7.72 130.8 8.2

# INPUTS
# Each pin is a metal 3 drop from its buffer's input to the bottom edge.
set pins {}
foreach {name x} $selects {lappend pins xbuf_$name [string toupper $name]}
foreach {name x} $taps {lappend pins xbuf_$name [string toupper $name]}
foreach {name x} $controls {lappend pins xbuf_$name [string toupper $name]}
foreach {instance name} $pins {
    lassign [pin $instance buf_a] x y
    via_stack $x $y 0.28 0.28 metal2 metal3
    wire metal3 0.3 $x $y $x 0.15
    port_label $name metal3 $x 0.2
}

# GATES
# Buffer output up and over to the gate of the switch above it.
foreach {name x} [concat $selects $taps] {
    lassign [pin xbuf_$name buf_y] xy yy
    lassign [pin x$name switch_g] xg yg
    via_stack $xy $yy 0.28 0.28 metal2 metal3
    wire metal3 0.42 $xy $yy $xy $yg $xg $yg
    via_stack $xg $yg 0.28 0.28 metal2 metal3
}

# FUSE PINS
# Metal 4 from each select switch's fuse side, past its buffer, to the bottom edge.
foreach {name x} $selects {
    lassign [pin x$name switch_a] xa ya
    via_stack $xa $ya 1.6 0.62 metal2 metal4
    set xf [expr {$xa - 0.4}]
    wire metal4 0.8 $xf $ya $xf 0.4
    port_label FUSE[string range $name 3 end] metal4 $xf 0.2
}

# SL AND RL
# Both legs leave the sense stage by one metal 3 to metal 5 stack each, run down over the ladder on
# metal 5 and along one metal 5 track to their switches, so the two legs differ only by the trunk
# length to the switch in use. Every switch lands on its trunk through the same stack.
foreach {net port} {sl sense_sl rl sense_rl} {
    lassign [pin xsense $port] x y
    strap_port $net SENSE metal3 $x $y
    strap_wire $net metal3 1.6 $x $y $x [expr {$y - 1.4}]
    strap_via $net $x [expr {$y - 1.4}] 1.2 1.2 metal3 metal5
    strap_wire $net metal5 1.6 $x [expr {$y - 1.4}] $x $trunk_y
    set spine($net) $x
}
strap_wire sl metal5 2.8 4.2 $trunk_y 41.5 $trunk_y
strap_wire rl metal5 2.8 $spine(rl) $trunk_y 95.2 $trunk_y
foreach {name x} [concat $selects $taps] {
    set net [expr {[string match sel* $name] ? "sl" : "rl"}]
    lassign [pin x$name switch_b] xb yb
    strap_port $net [string toupper $name] metal2 $xb $yb
    strap_via $net $xb $yb 2.2 0.62 metal2 metal4
    strap_via $net $xb $yb 2.2 1.2 metal4 metal5
}

# SHUNTS
# The ladder's SL and RL shunt ports sit at its left end. The shunts carry a fifth of the leg current
# through 10 kOhm, so these straps need no matching.
foreach port {ladder_sl ladder_rl ladder_tnom ladder_tlo ladder_vss} {
    lassign [pin xladder $port] x y
    rect metal1 [expr {$x - 1.405}] 16.9 [expr {$x + 1.405}] $y
}
lassign [pin xladder ladder_sl] x y
strap_port sl SHUNT metal1 $x $band_y
strap_via sl $x $band_y 2.0 1.2 metal1 metal5
strap_wire sl metal5 1.6 $x $band_y $x $trunk_y
lassign [pin xladder ladder_rl] x y
strap_port rl SHUNT metal1 $x $band_y
strap_via rl $x $band_y 2.0 0.6 metal1 metal3
strap_wire rl metal3 0.8 $x $band_y $spine(rl) $band_y
strap_via rl $spine(rl) $band_y 1.2 1.2 metal3 metal5

# TAPS
foreach {tap switch} {tnom tap_nom tlo tap_lo} {
    lassign [pin xladder ladder_$tap] x y
    lassign [pin x$switch switch_a] xa ya
    strap_port $tap LADDER metal1 $x $band_y
    strap_via $tap $x $band_y 2.0 0.6 metal1 metal3
    strap_wire $tap metal3 1.0 $x $band_y $x $ya
    strap_via $tap $x $ya 1.6 0.62 metal2 metal3
    strap_port $tap SWITCH metal2 $x $ya
}

# THI leaves its stub through a stack inside the ladder, where metal 2 to metal 5 are free, and comes down
# over the ladder on metal 5. It drops to metal 4 above the RL trunk.
lassign [pin xladder ladder_thi] x y
lassign [pin xtap_hi switch_a] xa ya
strap_port thi LADDER metal1 $x $y
strap_via thi $x $y 1.8 1.0 metal1 metal4
strap_via thi $x $y 1.8 1.2 metal4 metal5
strap_wire thi metal5 1.6 $x $y $x 16.6
strap_via thi $x 16.6 1.6 1.2 metal4 metal5
strap_wire thi metal4 1.6 $x 16.6 $x $ya
strap_via thi $x $ya 1.6 0.62 metal2 metal4
strap_port thi SWITCH metal2 $x $ya

# VSS
# The ladder's VSS port is the foot of the reference leg, so it takes a wide metal 4 strap straight to
# the VSS pin. The switches' body ties join it along the top of their row.
lassign [pin xladder ladder_vss] xv yv
via_stack $xv $band_y 2.4 0.6 metal1 metal4
rect metal4 [expr {$xv - 2.0}] 0.0 [expr {$xv + 2.0}] $band_y
via_stack $xv 0.3 3.6 0.34 metal1 metal4
port_label VSS metal4 $xv 0.2
rect metal2 2.5 15.85 95.15 16.3
via_stack $xv 16.075 3.0 0.32 metal2 metal4

# Bias guard ring down to the row rail
lassign [pin xbias bias_vss] x y
via_stack $x $y 1.0 0.6 metal1 metal4
wire metal4 1.0 $x $y $x 0.5
via_stack $x 0.3 1.0 0.34 metal1 metal4

# Sense stage, Schmitt and latch
# One metal 2 and metal 1 run joins the sense stage's VSS rail, the Schmitt and the latch to the bias's
# guard ring.
lassign [pin xsense sense_vss] xs ys
lassign [pin xschmitt schmitt_vss] x0 y0
rect metal2 [expr {$xs - 0.2}] [expr {$y0 - 0.16}] $x0 [expr {$y0 + 0.16}]
via_stack $xs $y0 0.26 0.3 metal1 metal2
lassign [pin xlatch latch_vss] xl yl
rect metal2 64.5 [expr {$y0 - 0.16}] [expr {$xl + 0.23}] [expr {$yl + 0.24}]
via_stack $xl $yl 0.26 0.3 metal1 metal2
rect metal1 75.8 [expr {$yl - 0.24}] 80.0 [expr {$yl + 0.24}]

# VDD
# Row rail up to the bias on metal 5, bias to the sense stage's upper mirror track on metal 4. The
# Schmitt and latch take their supply from the lower mirror track.
set xv 130.0
via_stack $xv 7.96 1.2 0.34 metal1 metal5
via_stack $xv 39.9 1.2 1.2 metal2 metal5
rect metal5 [expr {$xv - 0.8}] 0.0 [expr {$xv + 0.8}] 39.9
port_label VDD metal5 $xv 0.8
lassign [pin xsense sense_vdd_upper] x y
via_stack $x $y 0.6 0.6 metal2 metal4
wire metal4 0.8 $x $y 78.4 $y 78.4 40.3 80.6 40.3
via_stack 80.6 40.3 0.6 0.6 metal2 metal4
lassign [pin xsense sense_vdd_lower] x y
via_stack $x $y 0.6 0.6 metal2 metal4
lassign [pin xlatch latch_vdd] xl yl
via_stack $x $yl 1.0 0.34 metal1 metal4
lassign [pin xschmitt schmitt_vdd] xs ys
via_stack $xs $ys 0.6 0.34 metal2 metal4
wire metal4 0.6 $x $y $x $yl
wire metal4 0.6 $xs $ys $x $ys

# VCLAMP
# From the bias's top-plate riser, up the gap beside the sense stage and in on metal 3 to its clamp gates
lassign [pin xbias bias_vclamp] x y
lassign [pin xsense sense_vclamp] xc yc
wire metal3 1.0 [expr {$x - 0.2}] $y 78.2 $y 78.2 $yc $xc $yc
via_stack $xc $yc 1.6 0.4 metal2 metal3

# OUT
# The sense node runs on metal 4 from the sense stage's OUT spine to the Schmitt input, under a metal 5
# plate on VSS.
lassign [pin xsense sense_out] xo yo
lassign [pin xschmitt schmitt_in] xi yi
via_stack $xo $yo 0.32 0.32 metal3 metal4
wire metal4 0.4 $xo $yo $xi $yo
via_stack $xi $yi 0.6 0.34 metal2 metal4
lassign [pin xschmitt schmitt_vss] x y
set xshield 58.8
via_stack $xshield $y 0.34 0.34 metal2 metal5
wire metal5 1.6 $xshield $y $xshield $yo [expr {$xo - 0.8}] $yo

# RESOLVE
lassign [pin xschmitt schmitt_outb] x y
lassign [pin xlatch latch_db] xd yd
via_stack $x $y 0.28 0.28 metal2 metal3
wire metal3 0.42 $x $y $xd $y $xd $yd
via_stack $xd $yd 0.28 0.28 metal2 metal3

# CONTROL LINES
# Buffer outputs rise on metal 3 through the free column between the select and tap switches, cross the
# ladder on metal 4 and spread on metal 2 in the channel under the sense stage and bias.
set lines {
    pd_bar  xbuf_pd buf_yb 38.7
    pd_buf  xbuf_pd buf_y 37.5
    srst    xbuf_srst buf_y 38.1
    strobe  xbuf_strobe buf_y 36.3
}
foreach {net instance port y_line} $lines {
    lassign [pin $instance $port] x y
    via_stack $x $y 0.28 0.28 metal2 metal3
    wire metal3 0.3 $x $y $x $band_y
    via_stack $x $band_y 0.4 0.4 metal3 metal4
    wire metal4 0.6 $x $band_y $x $y_line
    via_stack $x $y_line 0.4 0.34 metal2 metal4
    set column($net) $x
}

# pd_buf to the sense stage and the bias
lassign [pin xsense sense_pd] x y
wire metal2 0.3 $x 37.5 135.0 37.5
via_stack $x 37.5 0.28 0.28 metal2 metal3
wire metal3 0.3 $x 37.5 $x $y
via_stack $x $y 0.28 0.28 metal2 metal3
lassign [pin xbias bias_pd] xb yb
via_stack $xb 37.5 0.28 0.28 metal2 metal3
wire metal3 0.3 $xb 37.5 $xb $yb
via_stack $xb $yb 0.28 0.28 metal2 metal3

# pd_bar to the sense stage's left edge and the bias
lassign [pin xsense sense_pdb] x y
wire metal2 0.3 2.5 38.7 135.8 38.7
via_stack 2.5 38.7 0.28 0.28 metal2 metal3
wire metal3 0.3 2.5 38.7 2.5 $y $x $y
via_stack $x $y 0.28 0.28 metal2 metal3
lassign [pin xbias bias_pdb] xb yb
via_stack $xb 38.7 0.28 0.28 metal2 metal3
wire metal3 0.3 $xb 38.7 $xb $yb
via_stack $xb $yb 0.28 0.28 metal2 metal3

# srst to the sense stage
lassign [pin xsense sense_srst] x y
wire metal2 0.3 $x 38.1 $column(srst) 38.1
via_stack $x 38.1 0.28 0.28 metal2 metal3
wire metal3 0.3 $x 38.1 $x $y
via_stack $x $y 0.28 0.28 metal2 metal3

# strobe to the latch
lassign [pin xlatch latch_en] x y
wire metal2 0.3 $column(strobe) 36.3 $x 36.3
via_stack $x 36.3 0.28 0.28 metal2 metal3
wire metal3 0.3 $x 36.3 $x $y
via_stack $x $y 0.28 0.28 metal2 metal3

# DOUT from the latch, back across the ladder to the bottom edge
set xdout 64.5
lassign [pin xlatch latch_dout] x y
via_stack $x $y 0.28 0.28 metal2 metal3
wire metal3 0.3 $x $y $x 36.9
via_stack $x 36.9 0.28 0.28 metal2 metal3
wire metal2 0.3 $x 36.9 $xdout 36.9
via_stack $xdout 36.9 0.4 0.34 metal2 metal4
wire metal4 0.6 $xdout 36.9 $xdout 0.3
port_label DOUT metal4 $xdout 0.2

# PROBED NETS
# The benches probe these inner nets. Netgen names them from the schematic, but a layout that no longer
# matches keeps only the names labelled here.
net_label out metal4 48.0 $yo
net_label out_n metal3 63.0 46.64
net_label vclamp metal3 78.2 50.0
net_label rl metal5 60.0 $trunk_y
net_label sl metal5 20.0 $trunk_y
lassign [at xsense -1.6 10.0] x y
rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
net_label xsense_mg metal3 $x $y

# OUTPUT
record_close
select top cell
expand
puts "fuse_read: bounding box [box values] um"
gds write build/gds/fuse_read.gds
file mkdir build/lef
lef write build/lef/fuse_read.lef
quit -noprompt
