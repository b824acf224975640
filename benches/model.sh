#!/usr/bin/env bash
# model: block runs at the corner, the model's parameters fitted to them, the model in Icarus
set -euo pipefail
root=$PWD
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cd "$SIGNOFF_DIR"

# transistor points in one ngspice run
tclsh "$root/benches/model_deck.tcl" "$root" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$SIGNOFF_VDD" model_points.sp
status=0
ngspice -b model_points.sp > model_points.log 2> model_points.err || status=$?
if [ "$status" -ne 0 ] || grep -qiE "^(error|fatal|model: )" model_points.log model_points.err \
    || ! grep -q "^false_points " model_points.log; then
    echo "model: the transistor run failed (exit $status), see $SIGNOFF_DIR/model_points.log" >&2
    grep -hiE "^(error|fatal|model: )" model_points.log model_points.err | head -5 >&2 || true
    exit 1
fi
grep -E "^(point|search|false_points) " model_points.log > transistors.txt
grep -E "^false_points " transistors.txt | sed 's/ / = /'

# parameters and check points
tclsh "$root/benches/model_fit.tcl" transistors.txt "$SIGNOFF_VDD" parameters.txt checks.txt > fit.log
cat fit.log

# the model with the calibration logic in Icarus
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s selfcal_ref_model_tb -o model_tb.vvp \
    "$root/model/selfcal_ref_model_tb.sv" "$root/model/selfcal_ref_model.sv" "$root/rtl/cal_sar.sv" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > iverilog.log 2>&1
vvp -n model_tb.vvp +model_parameters=parameters.txt +model_checks=checks.txt > model_tb.log 2>&1
if grep -qiE "error|fatal" model_tb.log; then
    echo "model: the Icarus run failed, see $SIGNOFF_DIR/model_tb.log" >&2
    exit 1
fi
grep -E "^[a-z_]+ = " model_tb.log

# CPU time of every process that this script ran
times > times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "cpu_s = %.1f\n", 60 * (u[1] + s[1]) + u[2] + s[2] }' times.txt
