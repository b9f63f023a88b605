source $::env(SCRIPTS_DIR)/load.tcl
load_design 1_synth.odb 1_synth.sdc

proc cell_area { block } {
  set area 0.0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
  }
  set micron [$block getDbUnitsPerMicron]
  return [expr {$area / ($micron * $micron)}]
}

proc snap_up { value step } {
  return [expr {ceil($value / $step - 1e-9) * $step}]
}

set block [ord::get_db_block]
set cells [llength [$block getInsts]]
set synthesised [cell_area $block]

# the same removal as global placement makes
remove_buffers
set unbuffered [cell_area $block]
set removed [expr {$cells - [llength [$block getInsts]]}]

# square core on the site grid, the platform margin around it
foreach lib [[ord::get_db] getLibs] {
  set found [$lib findSite $::env(PLACE_SITE)]
  if { $found != "NULL" } {
    set site $found
  }
}
set micron [$block getDbUnitsPerMicron]
set site_width [expr {double([$site getWidth]) / $micron}]
set site_height [expr {double([$site getHeight]) / $micron}]
set margin $::env(CORE_MARGIN)
set side [expr {sqrt($unbuffered / ($::env(UNBUFFERED_UTILIZATION) / 100.0))}]
set x0 [snap_up $margin $site_width]
set y0 [snap_up $margin $site_height]
set x1 [expr {$x0 + [snap_up $side $site_width]}]
set y1 [expr {$y0 + [snap_up $side $site_height]}]
set die_x [snap_up [expr {$x1 + $margin}] $site_width]
set die_y [snap_up [expr {$y1 + $margin}] $site_height]

set channel [open $::env(REPORTS_DIR)/core_size.rpt w]
puts $channel [format "synthesised_cells %d" $cells]
puts $channel [format "synthesised_area_um2 %.1f" $synthesised]
puts $channel [format "abc_buffers %d" $removed]
puts $channel [format "unbuffered_area_um2 %.1f" $unbuffered]
puts $channel [format "core_area %.2f %.2f %.2f %.2f" $x0 $y0 $x1 $y1]
puts $channel [format "die_area 0 0 %.2f %.2f" $die_x $die_y]
close $channel
