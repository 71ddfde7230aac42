# driver_logic_segmented: the specification's four slices, one a row, and the receiver inverter
set netlist build/netlist/driver_logic_segmented.v
source [need_file build/netlist/driver_logic_segmented.params.tcl]
set row_cells {ag_pdslice_2}

# FLOORPLAN FROM PNR_PARAMS
# Pins stand io_buffer_tracks tracks from the rows. The OUT corridor takes the first
# corridor_tracks sites of every row, and the slices start after it.
set margin_tracks_x $io_buffer_tracks
set margin_tracks_y $io_buffer_tracks
set margin_rows 1
set signal_layers [lrange {Metal2 Metal3 Metal4 Metal5} 0 [expr {$max_signal_metal - 2}]]
set strap_width $rail_h
set pins_clear_of_straps 1
set slice_sites 119
set spare_sites 6
set utilisation 0.95         ;# placement density; the core is sized by core_sites
set core_sites [expr {$corridor_tracks + $slice_sites + $spare_sites}]
# The inverter from FET_IN to IN stands after the slice of row 2, beside the middle of the block.
set preplaced {}
for {set row 0} {$row < $rows} {incr row} {
    set masters {ag_pdslice_2}
    if {$row == 2} { lappend masters sg13g2_inv_1 }
    lappend preplaced [list $row $corridor_tracks $masters]
}

# OUT CORRIDOR
# OUT rises from its pin on a Metal2 track in the middle of the corridor to the boundary between
# rows 1 and 2, crosses on Metal3 to the column where every slice lands DATA_IN, and runs up and
# down that column on Metal2, so rows 0 and 3, and rows 1 and 2, see equal wire. It is drawn as
# a special wire before the power grid, which must keep its via stacks off it.
proc um {value} { return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}] }

# The slice's own landing for a port, the leftmost point on the Metal2 track grid on the port's
# Metal1 with no Metal2 of the slice within a wire and a space over the whole row, as aglo
# keeps one.
proc port_landing {master_name port} {
    set master [[ord::get_db] findMaster $master_name]
    if {$master eq "NULL"} { fail "no master $master_name" }
    set metal2 {}
    foreach mterm [$master getMTerms] {
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[[$box getTechLayer] getName] eq "Metal2"} { lappend metal2 [list [$box xMin] [$box xMax]] }
            }
        }
    }
    foreach box [$master getObstructions] {
        set layer [$box getTechLayer]
        if {$layer ne "NULL" && [$layer getName] eq "Metal2"} { lappend metal2 [list [$box xMin] [$box xMax]] }
    }
    set pitch [um 0.48]
    set clear [um 0.31]
    set reach [um 0.145]
    set best {}
    foreach mpin [[$master findMTerm $port] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[[$box getTechLayer] getName] ne "Metal1"} continue
            for {set x [expr {(([$box xMin] + $reach + $pitch - 1) / $pitch) * $pitch}]} \
                {$x <= [$box xMax] - $reach} {incr x $pitch} {
                set free 1
                foreach span $metal2 {
                    lassign $span low high
                    if {$high > $x - $clear && $low < $x + $clear} { set free 0; break }
                }
                if {$free && ($best eq "" || $x < [lindex $best 0])} {
                    set best [list $x [expr {([$box yMin] + [$box yMax]) / 2}]]
                }
            }
        }
    }
    if {$best eq ""} { fail "$master_name has no free landing for $port" }
    return $best
}

proc corridor_x {} {
    global corridor_tracks
    set core [[ord::get_db_block] getCoreArea]
    return [expr {[$core xMin] + ($corridor_tracks / 2) * [um 0.48]}]
}

proc before_pins {} {
    set block [ord::get_db_block]
    set x [corridor_x]
    # place_pin centres the pin on its location, so the location stands half a pin above the edge
    set bottom [[$block getDieArea] yMin]
    set dbu [$block getDbUnitsPerMicron]
    place_pin -pin_name OUT -layer Metal2 -location [list [expr {$x / double($dbu)}] [expr {$bottom / double($dbu) + 0.2}]] \
        -pin_size {0.2 0.4}
}

proc out_wire {} {
    global corridor_tracks rows
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set metal2 [$tech findLayer Metal2]
    set metal3 [$tech findLayer Metal3]
    set core [$block getCoreArea]
    set row_height [um 3.78]

    # Landings in the order of the rows
    lassign [port_landing ag_pdslice_2 DATA_IN] land_x land_y
    set slices {}
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getName] eq "ag_pdslice_2"} { lappend slices [list [lindex [$instance getLocation] 1] $instance] }
    }
    if {[llength $slices] != $rows} { fail "the corridor expects $rows slices, not [llength $slices]" }
    set column {}
    foreach entry [lsort -integer -index 0 $slices] {
        set instance [lindex $entry 1]
        lassign [$instance getLocation] x y
        if {[$instance getOrient] eq "MX"} { set y_pin [expr {$y + $row_height - $land_y}] } else { set y_pin [expr {$y + $land_y}] }
        lappend column [list [expr {$x + $land_x}] $y_pin]
    }
    set x_column [lindex $column 0 0]
    foreach point $column {
        if {[lindex $point 0] != $x_column} { fail "the slices' DATA_IN landings do not lie in one column" }
    }

    # Special wire
    set net [$block findNet OUT]
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    set x_trunk [corridor_x]
    set y_feed [expr {[$core yMin] + ($rows / 2) * $row_height}]
    set half [um 0.1]
    set cap [um 0.145]
    set bottom [[$block getDieArea] yMin]
    odb::dbSBox_create $wire $metal2 [expr {$x_trunk - $half}] $bottom [expr {$x_trunk + $half}] [expr {$y_feed + $cap}] NONE
    odb::dbSBox_create $wire [$tech findVia Via2_YX] $x_trunk $y_feed NONE
    odb::dbSBox_create $wire $metal3 [expr {$x_trunk - $cap}] [expr {$y_feed - $half}] [expr {$x_column + $cap}] [expr {$y_feed + $half}] NONE
    odb::dbSBox_create $wire [$tech findVia Via2_YX] $x_column $y_feed NONE
    set low [lindex [lsort -integer [lmap point $column {lindex $point 1}]] 0]
    set high [lindex [lsort -integer [lmap point $column {lindex $point 1}]] end]
    odb::dbSBox_create $wire $metal2 [expr {$x_column - $half}] [expr {$low - $cap}] [expr {$x_column + $half}] [expr {$high + $cap}] NONE
    foreach point $column { odb::dbSBox_create $wire [$tech findVia Via1_XY] [lindex $point 0] [lindex $point 1] NONE }

    return [list $x_trunk $y_feed $x_column $low $high]
}

# The power grid must keep its via stacks off the wire, and the placement check counts a slice
# under a special wire of its own metal as blocked, so the wire is drawn for the grid, taken out
# for placement and drawn again for routing.
proc before_power {} {
    global corridor_tracks grid_keep_out
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set metal2 [$tech findLayer Metal2]
    set metal3 [$tech findLayer Metal3]
    set core [$block getCoreArea]
    set bottom [[$block getDieArea] yMin]
    set half [um 0.1]
    set cap [um 0.145]
    lassign [out_wire] x_trunk y_feed x_column low high
    set space [um 0.21]
    set grid_keep_out {}
    lappend grid_keep_out [odb::dbObstruction_create $block $metal2 [$core xMin] $bottom \
        [expr {[$core xMin] + $corridor_tracks * [um 0.48]}] [expr {$y_feed + $cap}]]
    lappend grid_keep_out [odb::dbObstruction_create $block $metal3 [expr {$x_trunk - $cap - $space}] [expr {$y_feed - $half - $space}] \
        [expr {$x_column + $cap + $space}] [expr {$y_feed + $half + $space}]]
    lappend grid_keep_out [odb::dbObstruction_create $block $metal2 [expr {$x_column - $half - $space}] [expr {$low - $cap - $space}] \
        [expr {$x_column + $half + $space}] [expr {$high + $cap + $space}]]
}

# The keep-outs over the slices served the power grid only; the placement check would count the
# slices under them as blocked.
proc after_power {} {
    global grid_keep_out
    foreach obstruction $grid_keep_out { odb::dbObstruction_destroy $obstruction }
    set net [[ord::get_db_block] findNet OUT]
    foreach wire [$net getSWires] { odb::dbSWire_destroy $wire }
}

# The rest of the corridor is closed to other nets on Metal2.
proc before_routing {} {
    global corridor_tracks
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    lassign [out_wire] x_trunk y_feed x_column
    puts [format "FLOW OUT corridor: trunk at x %.2f um, fed at y %.2f um, DATA_IN column at x %.2f um" \
              [expr {$x_trunk / 1000.0}] [expr {$y_feed / 1000.0}] [expr {$x_column / 1000.0}]]
    odb::dbObstruction_create $block [[[ord::get_db] getTech] findLayer Metal2] [$core xMin] [[$block getDieArea] yMin] \
        [expr {[$core xMin] + $corridor_tracks * [um 0.48]}] [expr {$y_feed + [um 0.145]}]
}
