# Common OpenROAD setup
set_thread_count $::env(THREADS)

set run   $::env(RUN)
set cols  $::env(COLS)
set rows  $::env(ROWS)
set nsw   $::env(NSW)

# Geometry in um on site unithd. Tap columns are 60 sites (27.6 um) apart so that no cell
# is more than 14 um from an aotap_1. The AO cells of a column start one site right of its
# tap, and a last column of taps alone closes the rows on the right.
set site_w 0.46
set row_h  2.72
set pitch  [expr {60 * $site_w}]
set mx     [expr {10 * $site_w}]
set my     [expr {2 * $row_h}]
set core_w [expr {$cols * $pitch + $site_w}]
set core_h [expr {$rows * $row_h}]

# convert database units
proc um {dbu} { return [expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])}] }
proc dbu {um} { return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}] }

# find a master's met2 pin as {xmin xmax} from its left edge
proc met2_pin {master pin} {
  set mterm [[[ord::get_db] findMaster $master] findMTerm $pin]
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] eq "met2"} { return [list [um [$box xMin]] [um [$box xMax]]] }
    }
  }
  error "$master has no met2 $pin pin"
}
