crashbackups stop
drc off
set cell $env(CELL)
set root [pwd]
set work $root/build/merged/$cell
file mkdir $work

# FLAT CELL
# The leaf is flattened before extraction, as sign-off does, so coupling between the generator's
# subcells and the leaf's own wiring is kept. The flat copy takes the leaf's name and its ports.
gds read $root/build/gds/$cell.gds
load $cell
select top cell
expand
flatten flat
load flat
cellname delete $cell
cellname rename flat $cell
select top cell
cd $work

# EXTRACTION
# Same settings as sign-off's extraction, written once with every finger and once with the parallel
# fingers merged.
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge aggressive
ext2spice -o merged.spice

# JUNCTIONS AND MISMATCH
# A merged device takes the drain and source areas of its first finger for every finger, which drops
# the outer columns' larger diffusion. Each net's total area and perimeter over the fingers is put back,
# shared equally by the merged device's copies.
# Copies made with m share one mismatch draw, sized by the kit for a single finger. The kit's mult
# parameter, set to the number of copies, scales that draw back to the whole device's area.
proc device_lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [split [string map {"\n+" ""} $text] "\n"]
}

proc parameters {fields} {
    set values {}
    foreach field $fields {
        if {[regexp {^([A-Za-z]+)=(.*)$} $field -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc add {table key value} {
    upvar #0 $table sums
    if {![info exists sums] || ![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

proc group_key {fields} {
    lassign $fields name drain gate source body model
    return [list $model $gate $body [dict get [parameters $fields] l] [lsort [list $drain $source]]]
}

foreach line [device_lines fingers.spice] {
    set fields [regexp -all -inline {\S+} $line]
    set values [parameters $fields]
    if {![string match X* $line] || ![dict exists $values ad]} continue
    lassign $fields name drain gate source
    set key [group_key $fields]
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        add junction_area [list $key $net] [dict get $values $area]
        add junction_perimeter [list $key $net] [dict get $values $perimeter]
    }
}

set output [open $work/netlist.spice w]
set owner {}
foreach line [device_lines merged.spice] {
    if {![string match X* $line]} {
        puts $output $line
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set values [parameters $fields]
    lassign $fields name drain gate source
    set copies [expr {[dict exists $values m] ? [dict get $values m] : 1}]
    set rewritten {}
    foreach field $fields {
        if {[dict exists $values ad] && [regexp {^(ad|as|pd|ps)=} $field -> which]} {
            set key [group_key $fields]
            if {[dict exists $owner $key] && [dict get $owner $key] ne $name} {
                error "$name and [dict get $owner $key] share the fingers of one group"
            }
            dict set owner $key $name
            set net [expr {$which in {ad pd} ? $drain : $source}]
            set table [expr {$which in {ad as} ? "junction_area" : "junction_perimeter"}]
            set field "$which=[format %.6g [expr {[dict get [set $table] [list $key $net]] / double($copies)}]]"
        }
        if {![string match -nocase mult=* $field]} {
            lappend rewritten $field
        }
    }
    if {$copies > 1} {
        lappend rewritten "mult=$copies"
    }
    puts $output [join $rewritten]
}
close $output

# A script error ends Magic with status 0, so the netlist takes its place only once it is complete.
file rename -force $work/netlist.spice $root/build/merged/$cell.spice
quit -noprompt
