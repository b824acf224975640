# Worst slack of the routed cal_sar at each library corner (openroad -exit, FLOW_RESULTS set)
set results $::env(FLOW_RESULTS)
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# one block a corner and check, read by flow_figures.tcl
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        puts "corner $corner $check"
        report_checks -scenes $corner -path_delay $delay -format slack_only
    }
}
puts "end of slack report"
