#!/usr/bin/env bash
# Known answer of the startup bench's input offset, on the whole circuit at tt after the 50 us
# ramp: a +5 mV threshold shift of the input pair is 10.3 trim steps of 0.487 mV in those
# units (model bench, tt), so the search must end about ten codes below the nominal part's 31.
# The closed loop's TY - TX moves 0.92 times the shift, and there one step is 0.446 mV, which
# bounds the offset left between the inputs.
set -u
cd "$(dirname "$0")/.."
out=build/tests/startup_offset
mkdir -p build/tests
signoff sim signoff/selfcal_ref.toml startup --corner tt --at tramp=5e-05 --at vos=5e-3 --samples 0 \
    --out "$out" > "$out.log" 2>&1
logs=("$out"/spec/startup/*/run.log)
if [ "${#logs[@]}" -ne 1 ] || [ ! -f "${logs[0]}" ]; then
    echo "offset known answer: expected one run in $out, see $out.log"
    exit 1
fi
figure() { sed -n "s/^$1 = \([-0-9.eE+]*\)$/\1/p" "${logs[0]}" | tail -n 1; }
code=$(figure trim_code)
applied=$(figure vos_in_mv)
residual=$(figure vos_after_mv)
cpu=$(figure cpu_s)
echo "offset known answer: vos_in_mv = ${applied:-none}, trim_code = ${code:-none}, vos_after_mv = ${residual:-none}, cpu_s = ${cpu:-none}"
awk -v code="$code" -v applied="$applied" -v residual="$residual" 'BEGIN {
    if (code == "" || applied == "" || residual == "") exit 1
    if (applied != 5) exit 1
    if (code < 19 || code > 21) exit 1
    if (residual >= 0.446) exit 1
}'
