#!/usr/bin/env bash
# Known answers of benches/compare_runs.tcl on small run folders in tests/cases/compare_runs
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/compare_runs
compare="tclsh benches/compare_runs.tcl"
failed=0

expect() {
    local label=$1 pattern=$2 output=$3
    if ! grep -Eq "$pattern" <<< "$output"; then
        echo "compare_runs: $label: no line matching '$pattern'"
        failed=1
    fi
}

# pairs by name, differences as B less A
output=$($compare $cases/cosim $cases/cells trim_code vref_v t_cal_us) || { echo "compare_runs: by name failed"; failed=1; }
expect "tt code" '^tt_tramp_1e-06 +trim_code +31 +31 +0$' "$output"
expect "tt vref" '^tt_tramp_1e-06 +vref_v +0\.80433 +0\.80431 +-2e-05$' "$output"
expect "ff_hot code" '^ff_hot_tramp_1e-06 +trim_code +30 +32 +2$' "$output"
expect "ff_hot cal time" '^ff_hot_tramp_1e-06 +t_cal_us +39\.2 +39\.1 +-0\.1$' "$output"

# pairs by sample: one pair within one code and one two codes apart fails, in both orders
for order in "chip search" "search chip"; do
    set -- $order
    output=$($compare -by sample -within 1 $cases/$1 $cases/$2 trim_code)
    status=$?
    [ "$status" -eq 1 ] || { echo "compare_runs: -within passed with a pair two codes apart ($order)"; failed=1; }
    expect "pairs within ($order)" '^pairs_within = 1$' "$output"
    expect "pairs ($order)" '^pairs = 2$' "$output"
done

# a garbled figure, a missing figure and runs that do not pair must fail
$compare -by sample $cases/search $cases/garbled trim_code > /dev/null 2>&1 \
    && { echo "compare_runs: a garbled figure passed"; failed=1; }
$compare $cases/cosim $cases/cells trim_code idd_ua > /dev/null 2>&1 \
    && { echo "compare_runs: a missing figure passed"; failed=1; }
$compare $cases/cosim $cases/chip trim_code > /dev/null 2>&1 \
    && { echo "compare_runs: unpaired runs passed"; failed=1; }

[ "$failed" -eq 0 ]
