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
    net_label $name $layer $x $y
    port make
}

proc net_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}

# ASSEMBLY
# Leaves are read from their GDS and placed by the lower-left corner of their bounding box. Each
# placement keeps its transform, so a leaf's port, given in the leaf's own coordinates, can be found in
# the parent.
proc read_leaf {cell} {
    global leaf_box
    gds readonly true
    gds noduplicates true
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    set leaf_box($cell) [box values]
    select clear
}

# Orientation "" (as drawn), "h" (mirrored left to right), "v" (mirrored top to bottom) or "180"
proc place {instance cell x y {orientation ""}} {
    global leaf_box placement
    lassign $leaf_box($cell) x0 y0 x1 y1
    set anchor_x [expr {$orientation in {h 180} ? $x + $x1 - $x0 : $x}]
    set anchor_y [expr {$orientation in {v 180} ? $y + $y1 - $y0 : $y}]
    box values 0 0 0 0
    getcell $cell {*}$orientation child ll parent ${anchor_x}um ${anchor_y}um
    identify $instance
    set placement($instance) [list $cell $x $y $orientation]
    select clear
}

# Leaf coordinates to parent coordinates
proc at {instance x y} {
    global leaf_box placement
    lassign $placement($instance) cell px py orientation
    lassign $leaf_box($cell) x0 y0 x1 y1
    set xp [expr {$orientation in {h 180} ? $px + $x1 - $x : $px + $x - $x0}]
    set yp [expr {$orientation in {v 180} ? $py + $y1 - $y : $py + $y - $y0}]
    return [list $xp $yp]
}

# Manhattan wire through the given points, ends extended by half the width
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        set left [expr {min($xa, $xb) - $half}]
        set right [expr {max($xa, $xb) + $half}]
        set bottom [expr {min($ya, $yb) - $half}]
        set top [expr {max($ya, $yb) + $half}]
        rect $layer $left $bottom $right $top
    }
}

# Vias from one metal to another at (x, y), each level with its metals round the cut area. The cut
# area is w x h, and at least 1.2 um square for via4.
array set via_margin {mcon {0.0 0.06} via1 {0.09 0.09} via2 {0.09 0.07} via3 {0.09 0.07} via4 {0.2 0.32}}
proc via_stack {x y w h from to} {
    global via_margin
    set metals {li metal1 metal2 metal3 metal4 metal5}
    set vias {mcon via1 via2 via3 via4}
    for {set level [lsearch $metals $from]} {$level < [lsearch $metals $to]} {incr level} {
        set via [lindex $vias $level]
        set cw [expr {$via eq "via4" ? max($w, 1.2) : $w}]
        set ch [expr {$via eq "via4" ? max($h, 1.2) : $h}]
        lassign $via_margin($via) lower upper
        foreach {metal margin} [list [lindex $metals $level] $lower [lindex $metals [expr {$level + 1}]] $upper] {
            rect $metal [expr {$x - $cw / 2.0 - $margin}] [expr {$y - $ch / 2.0 - $margin}] \
                [expr {$x + $cw / 2.0 + $margin}] [expr {$y + $ch / 2.0 + $margin}]
        }
        cut $via $x $y $cw $ch
    }
}

# STRAP RECORDS
# Straps of the nets whose resistance is computed from the drawn geometry are drawn through these
# procedures, which also write each piece to the open record file.
proc record_open {path} {
    global strap_file
    file mkdir [file dirname $path]
    set strap_file [open $path w]
}

proc record_close {} {
    global strap_file
    close $strap_file
}

proc strap_wire {net layer width args} {
    global strap_file
    wire $layer $width {*}$args
    puts $strap_file "wire $net $layer $width $args"
}

proc strap_via {net x y w h from to} {
    global strap_file
    via_stack $x $y $w $h $from $to
    puts $strap_file "via $net $x $y $w $h $from $to"
}

proc strap_port {net name layer x y} {
    global strap_file
    puts $strap_file "port $net $name $layer $x $y"
}
