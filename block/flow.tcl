# OpenROAD flow for every block: floorplan, pins, power grid, placement, routing, fill.
# Run as `openroad -no_init -exit block/flow.tcl` from the project root, with DESIGN set; the
# design's own settings are in block/DESIGN.tcl and everything it writes goes to build/block/DESIGN.

proc fail {message} {
    puts stderr "FLOW FAILED: $message"
    exit 1
}

proc need_file {path} {
    if {![file readable $path]} { fail "$path is missing or unreadable" }
    return $path
}

# SETTINGS
if {![info exists ::env(DESIGN)]} { fail "DESIGN is not set" }
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set design $::env(DESIGN)
set kit $::env(PDK_ROOT)/ihp-sg13g2
set cells $kit/libs.ref/sg13g2_stdcell
set out build/block/$design
file mkdir $out

# Defaults, which block/DESIGN.tcl may change
set rows 4
set utilisation 0.65
set margin_tracks_x 5        ;# core to die, in Metal2 tracks of 0.48 um
set margin_rows 1            ;# core to die, in rows
set margin_tracks_y {}       ;# core to die in Metal3 tracks of 0.42 um, with the core margin_rows from the origin
set core_sites {}            ;# core width in sites, in place of the utilisation's
set strap_width 1.2
set strap_pitch 10.08
set strap_offset {}          ;# from the core's left edge; a quarter pitch unless set
set pin_sides {}             ;# {pin side ...}: each pin on the side named
set pins_clear_of_straps 0   ;# no pin on the top or bottom edge over a strap
set signal_layers {Metal2 Metal3}
set threads 2
set seed 1
set row_cells {}
set netlist ""
set preplaced {}             ;# {row first_site {master ...}}: instances placed side by side
source [need_file block/$design.tcl]

# KIT AND CELLS
read_lef [need_file $cells/lef/sg13g2_tech.lef]
read_lef [need_file $cells/lef/sg13g2_stdcell.lef]
foreach cell $row_cells { read_lef [need_file build/views/lef/$cell.lef] }
foreach file $netlist { read_verilog [need_file $file] }
link_design $design
set_thread_count $threads

# FLOORPLAN
# The core's corner lies on the track grid and a whole number of rows from the die's origin,
# and its height is a whole number of rows, because OpenROAD moves a core edge that is off
# the grid and a row can be lost. A row of 3.78 um is nine Metal1 tracks.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set site_width 0.48
set row_height 3.78
set cell_area 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core_height [expr {$rows * $row_height}]
set core_width [expr {ceil($cell_area / $utilisation / $core_height / $site_width) * $site_width}]
if {$core_sites ne ""} { set core_width [expr {$core_sites * $site_width}] }
set core_x [expr {$margin_tracks_x * 0.48}]
set core_y [expr {$margin_rows * $row_height}]
set die_y [expr {$margin_tracks_y eq "" ? 0 : $core_y - $margin_tracks_y * 0.42}]
set die_width [expr {$core_width + 2 * $core_x}]
set die_height [expr {$core_height + 2 * ($core_y - $die_y)}]
# A margin in tracks moves the die's lower edge up instead of the core, which stays a whole
# number of rows from the origin; the tracks start at the die's corner and so still meet the rows.
initialize_floorplan -site CoreSite \
    -die_area [list 0 $die_y $die_width [expr {$die_y + $die_height}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
set row_count [llength [$block getRows]]
if {$row_count != $rows} { fail "the floorplan holds $row_count rows, not $rows" }
puts [format "FLOW floorplan: die %.2f x %.2f um, core %.2f x %.2f um, %d rows, cell area %.2f um2, utilisation %.3f" \
          $die_width $die_height $core_width $core_height $row_count $cell_area \
          [expr {$cell_area / $core_width / $core_height}]]

# Tracks as the kit's tracks.info gives them, from the die origin
set tracks [need_file $kit/libs.tech/librelane/sg13g2_stdcell/tracks.info]
set handle [open $tracks]
set pitches [dict create]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 4} { fail "$tracks: cannot read the line '$line'" }
    lassign $line layer axis offset pitch
    dict set pitches $layer $axis [list $offset $pitch]
}
close $handle
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    if {![dict exists $pitches $layer X] || ![dict exists $pitches $layer Y]} { fail "$tracks has no $layer" }
    lassign [dict get $pitches $layer X] x_offset x_pitch
    lassign [dict get $pitches $layer Y] y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# PRE-PLACED INSTANCES
# Each entry takes the next unplaced instance of each master, by name, and sets them side by
# side from a site of a row in that row's orientation, fixed for the placer.
set taken [dict create]
foreach entry $preplaced {
    lassign $entry row_index first_site masters
    set row [lindex [$block getRows] $row_index]
    if {$row eq ""} { fail "pre-placement names row $row_index, which the floorplan does not hold" }
    lassign [$row getOrigin] x y
    set x [expr {$x + $first_site * round($site_width * $dbu)}]
    foreach master $masters {
        set candidates {}
        foreach instance [$block getInsts] {
            if {[[$instance getMaster] getName] eq $master && ![dict exists $taken [$instance getName]]} {
                lappend candidates [$instance getName]
            }
        }
        if {[llength $candidates] == 0} { fail "pre-placement: no unplaced instance of $master is left" }
        set name [lindex [lsort -dictionary $candidates] 0]
        dict set taken $name 1
        set instance [$block findInst $name]
        $instance setOrient [$row getOrient]
        $instance setLocation $x $y
        $instance setPlacementStatus FIRM
        set x [expr {$x + [[$instance getMaster] getWidth]}]
    }
    if {$x > [[$row getBBox] xMax]} { fail "pre-placed row $row_index runs past the core" }
}

# POWER GRID
if {[info procs before_power] ne ""} { before_power }
# Metal1 followpins on the cells' rails, straps on Metal4 and Metal5, and the supplies as block
# pins on Metal5 so that LVS sees them as ports.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
if {$strap_offset eq ""} { set strap_offset [expr {$strap_pitch / 4}] }
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_stripe -grid core -layer Metal5 -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
if {[info procs after_power] ne ""} { after_power }

# PLACEMENT AND PINS
# The pins are placed against a first placement that ignores them, then the cells again. A
# block whose instances are all pre-placed has nothing for the global placer, which diverges
# on an empty problem.
if {[info procs before_placement] ne ""} { before_placement }
set movable 0
foreach instance [$block getInsts] { if {![$instance isFixed]} { incr movable } }
if {$movable > 0} { global_placement -density $utilisation -skip_io }
dict for {pin side} $pin_sides {
    if {[$block findBTerm $pin] eq "NULL"} { fail "pin_sides names $pin, which the netlist does not have" }
    set_io_pin_constraint -pin_names [list $pin] -region $side:*
}
if {[info procs before_pins] ne ""} { before_pins }

# Pins on the top and bottom edges keep clear of the straps, whose via stacks fill the outer
# rails under them, where a margin of a few tracks leaves no way round.
set excluded {}
if {$pins_clear_of_straps} {
    set clearance [expr {round(0.5 * $dbu)}]
    foreach net_name {VDD VSS} {
        foreach swire [[$block findNet $net_name] getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal4"} continue
                set low [expr {([$box xMin] - $clearance) / double($dbu)}]
                set high [expr {([$box xMax] + $clearance) / double($dbu)}]
                foreach side {top bottom} { lappend excluded -exclude $side:$low-$high }
            }
        }
    }
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks {*}$excluded
if {$movable > 0} {
    global_placement -density $utilisation
    detailed_placement
    optimize_mirroring
}
check_placement -verbose

# FILL
# Gaps of one or two sites break NW.b and pSD.b, between kit cells too.
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

# ROUTING
if {[info procs before_routing] ne ""} { before_routing }
set bottom [lindex $signal_layers 0]
set top [lindex $signal_layers end]
set_routing_layers -signal $bottom-$top
global_route
detailed_route -or_seed $seed \
    -output_drc $out/$design.drc.rpt
set violations [detailed_route_num_drvs]
puts "FLOW router violations: $violations"
if {$violations != 0} { fail "the router left $violations violations (see $out/$design.drc.rpt)" }

# OUTPUT
write_def $out/$design.def
write_db $out/$design.odb
write_verilog $out/$design.v
foreach file [list $out/$design.def $out/$design.odb $out/$design.v] {
    if {![file exists $file] || [file size $file] == 0} { fail "$file was not written" }
}
puts "FLOW done: $design"
