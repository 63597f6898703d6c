# worst slack of the finished block at one corner, with the flow's own extraction
# Environment: LIBERTY, RESULTS (the flow's results folder), CHECKS and REPORT (files to write).

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc [file join [file dirname [info script]] sar.sdc]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# constraints and annotation
check_setup -verbose > $::env(CHECKS)
report_parasitic_annotation > $::env(REPORT)

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $::env(REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# power estimate, with the tool's default switching activity
report_power -digits 4
