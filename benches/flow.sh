#!/usr/bin/env bash
# cal_sar through the stock OpenROAD flow, then its violations, slack and kept cells
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/flow}
results=$work/results/sky130hd/cal_sar/base

bash "$root/flow/run_flow.sh" "$work"

FLOW_RESULTS=$results openroad -no_init -exit "$root/benches/flow_slack.tcl" \
    > "$work/slack.log" 2>&1 || { tail -20 "$work/slack.log" >&2; exit 1; }

tclsh "$root/benches/flow_figures.tcl" "$work/logs/sky130hd/cal_sar/base/5_2_route.log" \
    "$work/slack.log" "$results/6_final.v" "$root/rtl/cal_sar.sv"

# CPU time of the whole run, for the CI budget
times > "$work/times.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, sys_time, /[ms]/)
    printf "flow: %.1f CPU-s (user and system)\n", 60 * (user[1] + sys_time[1]) + user[2] + sys_time[2]
}' "$work/times.txt" >&2
