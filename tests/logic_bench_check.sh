#!/usr/bin/env bash
# benches/logic.sh on a stand-in with known faults, and on inputs that must stop it
set -u
cd "$(dirname "$0")/.."
work=build/tests/logic_bench
mkdir -p "$work"
status=0
stand_in=tests/cases/cal_sar_late_done.sv
parameters=tests/cases/logic_parameters.txt

# DONE one clock late fails each of the 1660 calibrations of a view once, and hold left
# floating fails the reset state after each of the 3 resets in a search and is one unknown
# output in each of the 110 reset checks: 2 x 1663 failures and 2 x 110 unknown outputs.
output=$(bash benches/logic.sh --rtl $stand_in --netlist $stand_in --parameters $parameters \
    --work "$work/stand_in" 2> "$work/stand_in.log")
if [ $? -ne 0 ] || [ "$output" != $'failures = 3326\nx_outputs = 220' ]; then
    echo "logic bench on the stand-in printed: $output"
    status=1
fi

# must stop without a figure
expect_stop() {
    local what=$1
    shift
    local output
    if output=$(bash benches/logic.sh "$@" --work "$work/stop" 2> "$work/stop.log"); then
        echo "logic bench passed with $what"
        status=1
    elif [ -n "$output" ]; then
        echo "logic bench printed figures with $what: $output"
        status=1
    fi
}
expect_stop "a missing netlist" --rtl $stand_in --netlist "$work/missing.v" --parameters $parameters
expect_stop "a netlist that does not compile" --rtl $stand_in --netlist $parameters --parameters $parameters
expect_stop "a garbled parameter file" --rtl $stand_in --netlist $stand_in \
    --parameters tests/cases/logic_parameters_garbled.txt

exit $status
