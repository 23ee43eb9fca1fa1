# Row cells with a VSS rail along the bottom, a VDD rail along the top, NMOS above the VSS rail, PMOS under
# the VDD rail, and horizontal metal2 rows between them. Every device is one finger from Magic's
# generator, its gate contact facing the channel. Each terminal that enters the channel runs up or down
# on metal1 and meets the row of its net through one via1.

# ROW GEOMETRY
set cell(rail) 0.48          ;# metal1 rail width
set cell(tap_low) 0.18       ;# tap strip, measured inward from the cell edge
set cell(tap_high) 0.52
set cell(n_bottom) 0.8       ;# NMOS diffusions start here
set cell(row_pitch) 0.6
set cell(well_bottom) 3.8

proc row_y {k} {
    global cell
    return [expr {$cell(row1) + ($k - 1) * $cell(row_pitch)}]
}

# Rails, substrate and well taps, and the n-well, all full width so that cells abut in a row
proc row_frame {width height} {
    global cell
    set cell(width) $width
    set cell(height) $height
    set cell(p_top) [expr {$height - $cell(n_bottom)}]

    rect metal1 0 0 $width $cell(rail)
    rect metal1 0 [expr {$height - $cell(rail)}] $width $height
    rect nwell 0 $cell(well_bottom) $width $height

    # Taps stop 0.32 um short of the side edges, so that their implants keep 0.38 um apart across
    # an abutment and the n-tap stays inside its well standing alone.
    set inset 0.32
    foreach {diffusion contact y0 y1} [list \
        psd psc $cell(tap_low) $cell(tap_high) \
        nsd nsc [expr {$height - $cell(tap_high)}] [expr {$height - $cell(tap_low)}]] {
        rect $diffusion $inset $y0 [expr {$width - $inset}] $y1
        rect locali $inset $y0 [expr {$width - $inset}] $y1
        rect $contact [expr {$inset + 0.2}] $y0 [expr {$width - $inset - 0.2}] $y1
        set yc [expr {($y0 + $y1) / 2.0}]
        rect mcon [expr {$inset + 0.2}] [expr {$yc - 0.095}] [expr {$width - $inset - 0.2}] [expr {$yc + 0.095}]
    }
}

# DEVICES
# The generator's cell is centred 0.155 um above an NMOS diffusion's centre (gate contact on top) and
# 0.095 um below a PMOS diffusion's centre (gate contact underneath).
proc row_device {name type x w l} {
    global cell
    if {[string match nfet* $type]} {
        set y [expr {$cell(n_bottom) + $w / 2.0 + 0.155}]
        set contacts {topc 1 botc 0}
    } else {
        set y [expr {$cell(p_top) - $w / 2.0 - 0.095}]
        set contacts {topc 0 botc 1}
    }
    place_centered sky130_fd_pr__$type $name [list w $w l $l nf 1 guard 0 full_metal 1 {*}$contacts] $x $y
}

# ROWS
# reach(NET,ROW) collects the x of every via on that row, and the cell edges where a port leaves.
proc row_via {net row x} {
    global reach
    set y [row_y $row]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    lappend reach($net,$row) $x
}

proc row_tracks {} {
    global reach
    foreach key [array names reach] {
        lassign [split $key ,] net row
        set y [row_y $row]
        set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.19}]
        set x1 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.19}]
        rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    }
}

# Row extended to the left or right cell edge, where its port is labelled
proc row_port {name row side} {
    global cell reach
    set x [expr {$side eq "left" ? 0.19 : $cell(width) - 0.19}]
    lappend reach($name,$row) $x
    port_label $name metal2 [expr {$side eq "left" ? 0.1 : $cell(width) - 0.1}] [row_y $row]
}

# COLUMNS
# One NMOS under one PMOS at the same x. Each of n and p is {type name w l left gate right}, where a
# terminal is VSS or VDD (a source taken to its rail), or a net followed by the rows it meets. A net
# that both devices share at the same place is one metal1 line across the channel. Otherwise the NMOS
# line rises to its highest row and the PMOS line falls to its lowest, so the rows of two nets that
# share a column must be ordered that way.
proc column {x n p} {
    global cell
    lassign $n n_type n_name n_w n_l
    lassign $p p_type p_name p_w p_l
    row_device $n_name $n_type $x $n_w $n_l
    row_device $p_name $p_type $x $p_w $p_l

    # Source and drain lines sit outside the gate contact, which is wider than the gap between them.
    set l_max [expr {max($n_l, $p_l)}]
    set offset [expr {$l_max / 2.0 + 0.355}]
    set n_top [expr {$cell(n_bottom) + $n_w}]
    set p_bottom [expr {$cell(p_top) - $p_w}]

    foreach position {left gate right} index {4 5 6} side {-1 0 1} {
        set n_net [lindex $n $index]
        set p_net [lindex $p $index]

        if {$position eq "gate"} {
            set half [expr {$l_max > 0.2 ? 0.155 : 0.145}]
            set x0 [expr {$x - $half}]
            set x1 [expr {$x + $half}]
            set n_start [expr {$n_top + 0.16}]
            set p_start [expr {$p_bottom - 0.205}]
        } else {
            set xc [expr {$x + $side * $offset}]
            set x0 [expr {$xc - 0.115}]
            set x1 [expr {$xc + 0.115}]
            set n_start $cell(n_bottom)
            set p_start $cell(p_top)
            foreach l [list $n_l $p_l] y0 [list $cell(n_bottom) $p_bottom] y1 [list $n_top $cell(p_top)] net [list $n_net $p_net] {
                set inner [expr {$x + $side * ($l / 2.0 + 0.03)}]
                set outer [expr {$x + $side * ($l / 2.0 + 0.26)}]
                if {$net eq "VSS"} {
                    rect metal1 [expr {min($inner, $outer)}] 0.2 [expr {max($inner, $outer)}] $y1
                } elseif {$net eq "VDD"} {
                    rect metal1 [expr {min($inner, $outer)}] $y0 [expr {max($inner, $outer)}] [expr {$cell(height) - 0.2}]
                } else {
                    rect metal1 [expr {min($inner, $x0)}] $y0 [expr {max($inner, $x1)}] $y1
                }
            }
        }

        if {$n_net in {VSS VDD}} {set n_net -}
        if {$p_net in {VSS VDD}} {set p_net -}
        if {$n_net ne "-" && [lindex $n_net 0] eq [lindex $p_net 0]} {
            rect metal1 $x0 $n_start $x1 $p_start
            foreach row [lsort -unique [concat [lrange $n_net 1 end] [lrange $p_net 1 end]]] {
                row_via [lindex $n_net 0] $row [expr {($x0 + $x1) / 2.0}]
            }
            continue
        }
        if {$n_net ne "-"} {
            set top [expr {[row_y [tcl::mathfunc::max {*}[lrange $n_net 1 end]]] + 0.22}]
            rect metal1 $x0 $n_start $x1 $top
            foreach row [lrange $n_net 1 end] {row_via [lindex $n_net 0] $row [expr {($x0 + $x1) / 2.0}]}
        }
        if {$p_net ne "-"} {
            set bottom [expr {[row_y [tcl::mathfunc::min {*}[lrange $p_net 1 end]]] - 0.22}]
            rect metal1 $x0 $bottom $x1 $p_start
            foreach row [lrange $p_net 1 end] {row_via [lindex $p_net 0] $row [expr {($x0 + $x1) / 2.0}]}
        }
    }
}

# CHECK AND WRITE
proc finish_cell {name} {
    select top cell
    expand
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why ([llength $boxes])"
        incr errors [llength $boxes]
    }
    set bounds {}
    foreach value [box values] {lappend bounds [expr {$value * [cif scale out]}]}
    puts "$name: $errors Magic DRC errors, bounding box $bounds um"
    file mkdir build/gds
    gds write build/gds/$name.gds
}
