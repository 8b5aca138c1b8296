read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(REPORT) w]
puts $out "liberty $::env(LIBERTY)"
close $out
sta::redirect_file_append_begin $::env(REPORT)

# UNITS, CONSTRAINTS AND PARASITICS
report_units
check_setup -verbose
report_parasitic_annotation -report_unannotated

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

sta::redirect_file_end
