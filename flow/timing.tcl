read_db $::env(VELRING_ODB)
read_liberty $::env(VELRING_LIB)

set ::clock_tree_built 1
source $::env(VELRING_SDC)
read_spef $::env(VELRING_SPEF)

set report [open $::env(VELRING_REPORT) w]
puts $report "corner $::env(VELRING_CORNER)"
puts $report "library [file tail $::env(VELRING_LIB)]"
puts $report "parasitics [file tail $::env(VELRING_SPEF)]"
puts $report "clocks [lsort [lmap clock [all_clocks] {get_full_name $clock}]]"
close $report
report_worst_slack -max -digits 4 >> $::env(VELRING_REPORT)
report_worst_slack -min -digits 4 >> $::env(VELRING_REPORT)

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(VELRING_REPORT).setup
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(VELRING_REPORT).hold
