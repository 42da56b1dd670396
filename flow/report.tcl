set results $::env(FLOW_RESULTS)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the final sdc carries the derate, set it again in case the flow dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

package require json
set route [open $::env(FLOW_LOGS)/5_2_route.json]
set metrics [json::json2dict [read $route]]
close $route
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    puts stderr "no routing violation count in 5_2_route.json"
    exit 1
}
puts "violations = [dict get $metrics detailedroute__route__drc_errors]"
