set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

read_spef -corner slow $results/6_final_slow.spef
read_spef -corner fast $results/6_final_fast.spef

# the constraints carry the same derate, set here again so that the sign-off never depends on them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# core area and cells, fill excluded
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]
set channel [open $reports/core_area.rpt w]
puts $channel [format "core_area_um2 %.1f" $area]
close $channel

set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
set channel [open $reports/cells.rpt w]
puts $channel "cells $cells"
close $channel

report_checks -corner slow -path_delay max -group_path_count 3 -digits 4 > $reports/timing.rpt
report_checks -corner fast -path_delay max -group_path_count 3 -digits 4 >> $reports/timing.rpt
report_checks -corner slow -path_delay min -group_path_count 3 -digits 4 >> $reports/timing.rpt
report_checks -corner fast -path_delay min -group_path_count 3 -digits 4 >> $reports/timing.rpt
check_setup -verbose > $reports/check_setup.rpt
