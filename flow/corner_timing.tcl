# one corner of the routed controller: parasitics, slack, size

read_db $::env(LOBIRA_ODB)
read_liberty $::env(LOBIRA_LIB)
read_sdc $::env(LOBIRA_SDC)
set_propagated_clock [all_clocks]

# 5% on every cell and net, early and late, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The flow has one set of extraction rules, at nominal. We scale its R and C by the corner's factor, which
# stands in for the 10 to 17% that the kit's own max and min rules lie from their nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LOBIRA_RCX)
set scale $::env(LOBIRA_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(LOBIRA_SPEF)
read_spef $::env(LOBIRA_SPEF)

# constraints as read
check_setup -verbose

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# size of the block, fill cells aside
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set fill 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    incr fill
  } else {
    incr cells
  }
}
puts [format "die area %.2f um2" [expr {double([$die dx]) * [$die dy] / $units / $units}]]
puts [format "core area %.2f um2" [expr {double([$core dx]) * [$core dy] / $units / $units}]]
puts "cells $cells fill $fill"
puts "timing done"
