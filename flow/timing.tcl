# Routed timing of the test controller at one corner

set results $::env(CURB_RESULTS)
set report $::env(CURB_TIMING_REPORT)
set corner $::env(CURB_CORNER)

# Load the corner's cells and the routed design
read_liberty $::env(CURB_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold slack
set channel [open $report a]
puts $channel "corner $corner"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
