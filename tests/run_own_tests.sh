#!/usr/bin/env bash
# The project's own short tests; prints "N passed, N failed" and fails on any failure.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

check() {
    local label=$1
    shift
    if "$@"; then
        passed=$((passed + 1))
    else
        echo "FAIL $label"
        failed=$((failed + 1))
    fi
}

# typed-out leaves match their device lists
mkdir -p build/tests/schematics
for source in xschem/src/*.tcl; do
    cell=$(basename "$source" .tcl)
    tclsh xschem/leafgen.tcl "$source" "build/tests/schematics/$cell.sch"
    check "schematic $cell is current" cmp -s "build/tests/schematics/$cell.sch" "xschem/$cell.sch"
done

# design rules on every netlist that is simulated
check "netlist rules" tclsh tests/netlist_rules.tcl build/xschem/*.spice spice/*.spice

# the bench measurements on circuits with known answers
while read -r bench case; do
    [[ -z "$bench" || "$bench" == \#* ]] && continue
    check "known answer $case" tclsh tests/known_answer.tcl "benches/$bench.sp" "tests/cases/$case.cir"
done < tests/known_answer.list

# the input offset of the startup bench, on the whole circuit
check "offset known answer" bash tests/offset_known.sh

# the comparison of two sets of runs
check "run comparison" bash tests/compare_runs_check.sh

# the CPU-time figure that every whole-circuit run prints
check "cpu time figure" bash tests/cpu_time_check.sh

# the model bench's fit, comparison and drift figures on fixed points
check "model fit and comparison" bash tests/model_check.sh

# calibration logic in Icarus, RTL and netlist
check "logic sequence" make --no-print-directory test-logic

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
