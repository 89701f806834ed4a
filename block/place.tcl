# Placement and fill
# Nothing but fill is added to the netlist: no timing-driven or routability-driven resizing.
source block/setup.tcl
read_db $run/2_floorplan.odb

# place the kit logic around the AO columns, pins on met3 at the left and right edges
global_placement -skip_io -density 0.6
place_pins -hor_layers met3 -ver_layers met2 -exclude top:* -exclude bottom:*
global_placement -density 0.6
detailed_placement

# fill with the kit's fill_* only, never decap_*, whose devices the netlist lacks
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose
write_db $run/3_place.odb
