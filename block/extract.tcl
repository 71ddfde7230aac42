# Run as BLOCK=NAME magic -dnull -noconsole -rcfile <kit magicrc> block/extract.tcl.
# The top subcircuit's ports follow build/netlist/NAME.v, bus bits low index first and written
# NAME[i] (PMOS_OUT[0]), then VDD and VSS. Instances take their DEF names with "/" made "_",
# since Magic keeps "/" for its hierarchy.

proc fail {message} {
    puts "EXTRACT FAILED: $message"
    exit 1
}

proc readable {path} {
    if {![file isfile $path] || [file size $path] == 0} { fail "$path is missing or empty" }
    return $path
}

proc read_text {path} {
    set file [open [readable $path]]
    set text [read $file]
    close $file
    return $text
}

# PORT ORDER
# Header order of the netlist before place and route, each bus expanded from its low index.
proc port_order {verilog design} {
    set text [regsub -all {//[^\n]*} [read_text $verilog] ""]
    if {![regexp "module\\s+$design\\s*\\((\[^)\]*)\\)\\s*;" $text -> header]} {
        fail "$verilog has no module $design"
    }
    set ports {}
    foreach name [split $header ","] {
        set name [string trim $name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { fail "$verilog: cannot read port \"$name\"" }
        if {![regexp "(?:input|output|inout)\\s*(\\\[\\s*(\\d+)\\s*:\\s*(\\d+)\\s*\\\])?\\s*$name\\s*;" $text -> range high low]} {
            fail "$verilog declares no direction for $name"
        }
        if {$range eq ""} {
            lappend ports $name
            continue
        }
        for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
            lappend ports "$name\[$bit\]"
        }
    }
    return [concat $ports {VDD VSS}]
}

proc label_ports {} {
    set found [dict create]
    set index [port first]
    while {$index >= 0} {
        dict set found [port $index name] $index
        set next [port $index next]
        if {$next == $index} break
        set index $next
    }
    return $found
}

proc order_ports {wanted} {
    set found [label_ports]
    set missing [lmap name $wanted { if {[dict exists $found $name]} continue; set name }]
    set extra [lmap name [dict keys $found] { if {$name in $wanted} continue; set name }]
    if {[llength $missing] || [llength $extra]} {
        fail "the GDS ports differ from the netlist: missing {$missing}, extra {$extra}"
    }
    # Indices are moved out of the way first, as two labels must never share one.
    set offset [expr {[llength $wanted] + [lindex [lsort -integer [dict values $found]] end] + 1}]
    foreach name $wanted { port $name index [incr offset] }
    set index 0
    foreach name $wanted { port $name index [incr index] }
}

# INSTANCE NAMES
# DEF components as {master x y orientation} in nm, keyed by name.
proc def_components {def} {
    set text [read_text $def]
    if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text -> units]} { fail "$def has no UNITS" }
    if {![regexp {\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $text -> count body]} {
        fail "$def has no COMPONENTS"
    }
    set components [dict create]
    foreach statement [split [string map {"\n" " "} $body] ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {![regexp {^-\s+(\S+)\s+(\S+)\s.*\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)} \
                $statement -> name master x y orientation]} {
            fail "$def: cannot read component \"$statement\""
        }
        set scale [expr {1000.0 / $units}]
        dict set components $name [list $master [expr {round($x * $scale)}] [expr {round($y * $scale)}] $orientation]
    }
    if {[dict size $components] != $count} { fail "$def lists $count components and holds [dict size $components]" }
    return $components
}

proc nm {microns} { return [expr {round($microns * 1000)}] }

# Magic's orientation of a use as the DEF name and the signs it gives x and y
proc orientation {magic} {
    switch -- $magic {
        0 { return {N 1 1} }
        180 { return {S -1 -1} }
        0h { return {FN -1 1} }
        180h { return {FS 1 -1} }
    }
    fail "an instance has orientation $magic, which no row cell takes"
}

# Each master's abutment box and layout box, from its FIXED_BBOX and a load of its own.
proc master_boxes {top masters} {
    set boxes [dict create]
    foreach master $masters {
        load $master
        select top cell
        set fixed [property FIXED_BBOX]
        if {[llength $fixed] != 4} { fail "$master has no FIXED_BBOX (its prBoundary)" }
        dict set boxes $master [list [lmap value $fixed { nm $value }] [lmap value [box values] { nm $value }]]
    }
    load $top
    select top cell
    return $boxes
}

# The lower left corner of the use's abutment box after its orientation, which is the DEF position.
proc placed_corner {use boxes} {
    select cell $use
    lassign [orientation [instance orientation]] name sx sy
    lassign [lmap value [box values] { nm $value }] left bottom right top
    lassign [dict get $boxes [instance list celldef]] fixed layout
    lassign $fixed fixed_left fixed_bottom fixed_right fixed_top
    lassign $layout layout_left layout_bottom layout_right layout_top
    set dx [expr {$left - min($sx * $layout_left, $sx * $layout_right)}]
    set dy [expr {$bottom - min($sy * $layout_bottom, $sy * $layout_top)}]
    return [list $name [expr {$dx + min($sx * $fixed_left, $sx * $fixed_right)}] \
                [expr {$dy + min($sy * $fixed_bottom, $sy * $fixed_top)}]]
}

proc name_instances {top def} {
    set components [def_components $def]
    set places [dict create]
    dict for {name component} $components {
        lassign $component master x y orientation
        if {![regexp {^[A-Za-z0-9_/]+$} $name]} { fail "component $name has a character Magic cannot keep" }
        dict set places "$master $x $y $orientation" $name
    }

    select top cell
    set uses [lmap use [instance list children] { if {[string match VIA_* $use]} continue; set use }]
    set masters {}
    foreach use $uses {
        select cell $use
        lappend masters [instance list celldef]
    }
    set boxes [master_boxes $top [lsort -unique $masters]]

    set renames {}
    foreach use $uses master $masters {
        lassign [placed_corner $use $boxes] orientation x y
        set key "$master $x $y $orientation"
        if {![dict exists $places $key]} { fail "$use ($key) is no component of the DEF" }
        lappend renames $use [string map {/ _} [dict get $places $key]]
        dict unset places $key
    }
    if {[dict size $places]} { fail "components without a layout instance: [dict values $places]" }

    foreach {use name} $renames {
        select cell $use
        identify $name
    }
    select top cell
    set named [instance list children]
    foreach {use name} $renames {
        if {$name ni $named} { fail "Magic did not rename $use to $name" }
    }
    return [expr {[llength $renames] / 2}]
}

# FILL CELLS
# Each of the kit's fill cells holds a floating piece of poly. A node with nothing on it but
# capacitors has no DC path, and ngspice stops on it, so that poly is erased before extraction.
proc erase_fill_poly {top} {
    select top cell
    set masters [lsort -unique [lmap use [instance list children] {
        select cell $use
        set master [instance list celldef]
        if {![string match sg13g2_fill_* $master]} continue
        set master
    }]]
    foreach master $masters {
        load $master
        select top cell
        erase poly
    }
    load $top
    select top cell
    return $masters
}

# CHECK OF THE WRITTEN PORTS
proc written_ports {spice design} {
    set text [string map {"\n+" " "} [read_text $spice]]
    if {![regexp -line "^\\.subckt\\s+$design\\s+(.*)$" $text -> ports]} { fail "$spice has no .subckt $design" }
    return [join [regexp -all -inline {\S+} $ports] " "]
}

# RUN
# A Tcl error would otherwise end Magic with status 0.
if {[catch {
    if {![info exists env(BLOCK)] || $env(BLOCK) eq ""} { fail "BLOCK is not set" }
    set design $env(BLOCK)
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file join $root build block $design]
    set gds [readable [file join $folder $design.gds]]
    set spice [file join $folder $design.spice]
    set work [file join $folder extract]
    set wanted [port_order [file join $root build netlist $design.v] $design]

    file delete -force $spice $work
    file mkdir $work
    cd $work

    crashbackups stop
    drc off
    gds read $gds
    if {[cellname list exists $design] eq 0} { fail "$gds holds no cell $design" }
    load $design
    select top cell
    set instances [name_instances $design [file join $folder $design.def]]
    order_ports $wanted
    set fills [erase_fill_poly $design]

    # Resistance stays off, because Magic's resistance extraction can crash on IHP antenna diodes
    # and on cells without MOS devices.
    extract do local
    extract unique
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    # Coupling to a cell's inner nodes makes those nodes ports of its subcircuit.
    ext2spice hierarchy on
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0.001
    ext2spice -o $spice

    readable $spice
    set written [written_ports $spice $design]
    if {$written ne [join $wanted " "]} { fail "$spice has the ports \"$written\", not \"[join $wanted " "]\"" }
    puts "EXTRACT $design: $instances instances named, [llength $wanted] ports, poly erased in {$fills}, wrote $spice"
} problem]} {
    fail $problem
}
quit -noprompt
