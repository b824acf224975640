#!/usr/bin/env bash
# Model bench's fit and comparison on fixed points with known answers
set -u
cd "$(dirname "$0")/.."
work=build/tests/model
mkdir -p "$work"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
status=0

fail() {
    echo "FAIL model check: $*"
    status=1
}

# figure NAME FILE: the number printed as "NAME = number"
figure() {
    sed -n "s/^$1 = \(\S*\)$/\1/p" "$2"
}

# close EXPECTED ACTUAL RELATIVE_TOLERANCE, false also when either is not a number
close() {
    awk -v expected="$1" -v actual="$2" -v tolerance="$3" 'BEGIN {
        number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
        if (expected !~ number || actual !~ number) exit 1
        difference = actual - expected
        scale = expected < 0 ? -expected : expected
        if (scale < 1e-12) scale = 1e-12
        exit ((difference < 0 ? -difference : difference) > tolerance * scale)
    }'
}

# The fit gives back the parameters that made the points.
if ! tclsh benches/model_fit.tcl tests/cases/model_points.txt 1.8 "$work/fitted.txt" "$work/checks.txt" > "$work/fit.log"; then
    fail "the fit refused the known points"
fi
while read -r name value; do
    [[ -z "$name" || "$name" == \#* ]] && continue
    got=$(figure "$name" "$work/fit.log")
    if [ -z "$got" ] || ! close "$value" "$got" 1e-5; then
        fail "$name fitted as '$got', made with $value"
    fi
done < tests/cases/model_known.txt
close 0.92 "$(figure input_scale "$work/fit.log")" 1e-5 || fail "input_scale is not 0.92"
[ "$(wc -l < "$work/checks.txt")" -eq 3 ] || fail "the fit did not pass on three check points"

# A missing fit point is an error with no parameters.
grep -v "^point high run 60 " tests/cases/model_points.txt > "$work/short_points.txt"
rm -f "$work/short_parameters.txt"
if tclsh benches/model_fit.tcl "$work/short_points.txt" 1.8 "$work/short_parameters.txt" "$work/short_checks.txt" \
    > "$work/short.log" 2>&1 || [ -e "$work/short_parameters.txt" ]; then
    fail "the fit took points without the one at 60 C"
fi

# The comparison: the fitted model against the points that are 0.4 and 0.7 mV off it
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s selfcal_ref_model_tb -o "$work/model_tb.vvp" \
    model/selfcal_ref_model_tb.sv model/selfcal_ref_model.sv rtl/cal_sar.sv \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" || fail "the model bench does not compile"
vvp -n "$work/model_tb.vvp" +model_parameters="$work/fitted.txt" +model_checks="$work/checks.txt" > "$work/known.log" 2>&1
close 0.7 "$(figure err_mv "$work/known.log")" 1e-3 || fail "err_mv is not 0.7 on the known points"
[ "$(figure code_misses "$work/known.log")" = 0 ] || fail "the model's search missed a known code"
[ "$(figure logic_mismatches "$work/known.log")" = 0 ] || fail "the logic's search differs from the model's"

# Drift on a model that is linear in temperature: at every code the slope is
# slope + offset_gain * step_nominal * step_slope * (code - code_zero), over VREF at 41.5 C.
vvp -n "$work/model_tb.vvp" +model_parameters=tests/cases/model_linear.txt \
    +model_checks=tests/cases/model_linear_checks.txt > "$work/linear.log" 2>&1
expected=$(awk 'BEGIN {
    v0 = 0.8; slope = 1e-5; gain = 11; s0 = 0.48e-3; ss = 1e-4; cz = 31.45
    split("-40 27 125", temps, " ")
    worst = 0
    for (i = 1; i <= 3; i++) {
        for (k = 0; k < 64; k++) {
            vos = -s0 * (1 + ss * (temps[i] - 27)) * (k - cz + 0.5)
            mid = v0 + slope * 14.5 + gain * (vos + s0 * (1 + ss * 14.5) * (k - cz))
            drift = slope + gain * s0 * ss * (k - cz)
            drift = 1e6 * (drift < 0 ? -drift : drift) / mid
            if (drift > worst) worst = drift
        }
    }
    printf "%.17g\n", worst
}')
close "$expected" "$(figure drift_codes_ppm "$work/linear.log")" 1e-4 \
    || fail "drift_codes_ppm is $(figure drift_codes_ppm "$work/linear.log"), expected $expected"
[ "$(figure drift_worst_code "$work/linear.log")" = 63 ] || fail "the worst code is not 63"
close 0.3 "$(figure err_mv "$work/linear.log")" 1e-3 || fail "err_mv is not 0.3 on the linear model"

# No check points: the bench stops without figures.
: > "$work/empty.txt"
vvp -n "$work/model_tb.vvp" +model_parameters=tests/cases/model_linear.txt +model_checks="$work/empty.txt" \
    > "$work/empty.log" 2>&1
if ! grep -qi fatal "$work/empty.log" || grep -q "^err_mv = " "$work/empty.log"; then
    fail "the bench printed figures without check points"
fi

exit $status
