set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# The kit's reference rules are nominal only. Each corner scales them by the spread of the kit's
# open-source max and min rules around their own nominal, because those rules alone give two to
# three times the reference capacitance. adjust_rc compounds within a session, so each corner runs
# in a session of its own.
set scale(slow) {1.016 1.115}
set scale(fast) {0.984 0.876}
lassign $scale($corner) resistance capacitance

read_db $results/6_final.odb
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $resistance -cc_factor $capacitance -gndc_factor $capacitance
write_spef $results/6_final_$corner.spef
