# Parasitics of the routed block (issue item 7): OpenRCX on the final database with the
# sky130hd platform's rules (RCX_RULES), written as SPEF for block/sta.tcl. The platform has
# one rules file, one process corner (X, model 0), so both timing corners read the same SPEF.
source block/setup.tcl
read_db $run/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $run/6_final.spef
