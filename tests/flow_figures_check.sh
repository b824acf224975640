#!/usr/bin/env bash
# benches/flow_figures.tcl on flow reports with known figures, and on reports that must stop it
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/flow
rtl=rtl/cal_sar.sv
status=0

# the last routing count plus the last antenna count; the worst slack of either corner
expect() {
    local route=$1 slack=$2 netlist=$3 expected=$4
    local output
    output=$(tclsh benches/flow_figures.tcl $cases/$route $cases/$slack $cases/$netlist $rtl)
    if [ $? -ne 0 ] || [ "$output" != "$expected" ]; then
        echo "flow figures from $route, $slack, $netlist: $output"
        status=1
    fi
}
expect route.log slack_slow_worse_setup.log final.v \
    $'violations = 5\nsetup_slack_ns = 396.57\nhold_slack_ns = -0.12\ncells = 7'
expect route.log slack_fast_worse_setup.log final.v \
    $'violations = 5\nsetup_slack_ns = -4.50\nhold_slack_ns = 0.05\ncells = 7'

# must stop without a figure
expect_stop() {
    local output
    if output=$(tclsh benches/flow_figures.tcl $cases/$1 $cases/$2 $cases/$3 $rtl 2> /dev/null) \
        || [ -n "$output" ]; then
        echo "flow figures did not stop on $1, $2, $3: $output"
        status=1
    fi
}
expect_stop route_no_drc.log slack_slow_worse_setup.log final.v
expect_stop route_no_antenna.log slack_slow_worse_setup.log final.v
expect_stop route.log slack_short.log final.v
expect_stop route.log slack_cut.log final.v
expect_stop route.log slack_no_paths.log final.v
expect_stop route.log missing.log final.v
expect_stop route.log slack_slow_worse_setup.log final_no_invert.v
expect_stop route.log slack_slow_worse_setup.log final_resized_gate.v

exit $status
