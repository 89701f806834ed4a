# Signal routing
# The supplies are pdngen's straps alone, so only signal nets are routed here.
source block/setup.tcl
read_db $run/4_pdn.odb

# route met1 to met4
set_routing_layers -signal met1-met4
global_route -congestion_iterations 50
detailed_route -output_drc $run/5_route_drc.rpt -verbose 0

# fail on any violation left
set drc [open $run/5_route_drc.rpt]
set violations [regexp -all -line {^violation type} [read $drc]]
close $drc
puts "route: $violations violations"
if {$violations > 0} { error "route: $violations violations left by the detailed router ($run/5_route_drc.rpt)" }
write_db $run/5_route.odb
