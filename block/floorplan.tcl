# Floorplan and AO columns
source block/setup.tcl

# read the technology and cell LEF
# OpenROAD names a LEF's library after its file, and the technology LEF's library already has
# the kit's name, so the kit cells' LEF is read through a link of another name.
read_lef $::env(TECH_LEF)
file mkdir build/flow
file delete build/flow/kit_cells.lef
file link -symbolic build/flow/kit_cells.lef $::env(KIT_LEF)
read_lef build/flow/kit_cells.lef
foreach lef [lsort [glob build/lef/sky130_rk_sc_hd__*.lef]] { read_lef $lef }
read_verilog $run/1_synth.v
link_design $::env(TOP)

# make the rows and tracks
set die_w [expr {$core_w + 2 * $mx}]
set die_h [expr {$core_h + 2 * $my}]
initialize_floorplan -site unithd -die_area "0 0 $die_w $die_h" \
  -core_area "$mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]"
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl

set block [ord::get_db_block]
set db_rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $db_rows] != $rows} { error "floorplan: [llength $db_rows] rows made, $rows asked" }

# list a master's instances in RTL index order
proc by_index {master} {
  set found {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq $master} {
      regexp {(\d+)} [$inst getName] -> k
      lappend found [list $k $inst]
    }
  }
  return [lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}]
}
set taps  [by_index sky130_rk_sc_hd__aotap_1]
set flops [by_index sky130_rk_sc_hd__rdfxtp_1]
set sws   [by_index sky130_rk_sc_hd__hdrsw_1]
if {[llength $taps] != $rows * ($cols + 1)} { error "floorplan: [llength $taps] taps for [expr {$rows * ($cols + 1)}] tap slots" }
if {[llength $flops] + [llength $sws] > $rows * $cols} { error "floorplan: more AO cells than slots" }

# place an instance FIRM, oriented as its row
proc put {inst row x} {
  set orient [$row getOrient]
  $inst setOrient $orient
  $inst setLocation [dbu $x] [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
}

# place a tap in every row of every tap column
set k 0
for {set c 0} {$c <= $cols} {incr c} {
  foreach row $db_rows { put [lindex $taps $k] $row [expr {$mx + $c * $pitch}]; incr k }
}

# place the switches mid column 0, the chain running upwards, then the flops in bit order
if {$nsw > $rows} { error "floorplan: $nsw switches for one column of $rows rows" }
set first [expr {($rows - $nsw) / 2}]
set slots {}
for {set c 0} {$c < $cols} {incr c} {
  set x [expr {$mx + $c * $pitch + $site_w}]
  for {set r 0} {$r < $rows} {incr r} {
    if {$c == 0 && $r >= $first && $r < $first + $nsw} {
      put [lindex $sws [expr {$r - $first}]] [lindex $db_rows $r] $x
    } else {
      lappend slots [list $c $r $x]
    }
  }
}
foreach flop $flops slot [lrange $slots 0 [expr {[llength $flops] - 1}]] {
  lassign $slot c r x
  put $flop [lindex $db_rows $r] $x
}

# Connect the supplies of block/supplies.txt before the AO instances are made untouchable,
# because global_connect skips a dont_touch instance.
set table [open block/supplies.txt]
foreach line [split [read $table] "\n"] {
  if {[regexp {^\s*(#|$)} $line]} continue
  lassign $line pin net use
  add_global_connection -net $net -pin_pattern "^$pin\$" {*}[dict get {power -power ground -ground - {}} $use]
}
close $table
global_connect
foreach name {VPWR KAPWR VGND} { [[ord::get_db_block] findNet $name] setSpecial }

# freeze the AO instances and nets
foreach inst [concat $taps $flops $sws] { $inst setDoNotTouch 1 }
foreach net [$block getNets] {
  if {[regexp {^(clk|sleep|save|restore|sleep_ack|chain.*)$} [$net getName]]} { $net setDoNotTouch 1 }
}

write_db $run/2_floorplan.odb
