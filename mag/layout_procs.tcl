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
