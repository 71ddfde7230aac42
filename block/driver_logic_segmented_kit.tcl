# driver_logic_segmented_kit: the same block with each slice built from kit gates (block/kit_slice.v)
set netlist {build/netlist/driver_logic_segmented_kit.v block/kit_slice.v}
source [need_file build/netlist/driver_logic_segmented_kit.params.tcl]

# FLOORPLAN FROM PNR_PARAMS
# As driver_logic_segmented, but the placer places the kit gates, so the core is sized by
# utilisation and OUT is routed like any net: the gates that read DATA_IN lie in no one column.
set margin_tracks_x $io_buffer_tracks
set margin_tracks_y $io_buffer_tracks
set margin_rows 1
set signal_layers [lrange {Metal2 Metal3 Metal4 Metal5} 0 [expr {$max_signal_metal - 2}]]
set strap_width $rail_h
set pins_clear_of_straps 1
set utilisation 0.7
