# Final views
source block/setup.tcl
read_db $run/5_route.odb

# write the database, DEF and netlist
write_db $run/6_final.odb
write_def $run/6_final.def
write_verilog $run/6_final.v

# write the slice's abstract LEF
if {[info exists ::env(ABSTRACT)]} { write_abstract_lef -bloat_occupied_layers $::env(ABSTRACT) }
