# Buffer removal and repair on rekeep cells

# read the views a user's flow would read
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
foreach lef $::env(RK_LEFS) { read_lef $lef }
read_liberty $::env(KIT_LIB)
read_liberty $::env(RK_LIB)
read_verilog $::env(NETLIST)
link_design keep

# place the netlist
initialize_floorplan -site unithd -die_area {0 0 60 60} -core_area {5.06 5.44 54.74 54.4}
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_initial_place -density 0.3

# run the resizer steps of a timing-driven flow
create_clock -name clk -period 10 [get_ports clk]
set_wire_rc -signal -layer met2
estimate_parasitics -placement
remove_buffers
repair_design
repair_timing

# list what is left
foreach inst [get_cells *] {
  puts "INST [get_full_name $inst] [get_property $inst ref_name]"
}
