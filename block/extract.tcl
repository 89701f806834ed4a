# Parasitic extraction
# The sky130hd platform has one OpenRCX rules file and one process corner (model 0), so both
# timing corners read the same SPEF.
source block/setup.tcl
read_db $run/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $run/6_final.spef
