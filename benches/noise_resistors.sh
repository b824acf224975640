#!/usr/bin/env bash
# VREF noise at tt with the resistor bodies' thermal noise, which ngspice leaves out:
# bash benches/noise_resistors.sh   (run by make noise, outside CI)
#
# The res_xhigh_po body is a behavioural resistor and makes no noise in ngspice, so the noise
# bench runs three times: on the extracted core as sign-off runs it, on the schematic core,
# and on a copy of the schematic netlists in which every unit is a plain 28.231 kOhm resistor
# (the L80 unit at 27 C, res_unit bench), which carries the unit's 4kTR noise. The copy is
# under build/; the product is not touched.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/noise
mkdir -p "$out"

signoff sim signoff/selfcal_ref.toml noise --corner tt --out "$out/extracted" \
    | grep -E '^noise' || { echo "noise_resistors: the extracted run failed"; exit 1; }
signoff sim signoff/selfcal_ref.toml noise --corner tt --schematic --out "$out/schematic" \
    | grep -E '^noise' || { echo "noise_resistors: the schematic run failed"; exit 1; }

copy=$out/plain_units
rm -rf "$copy"
mkdir -p "$copy"
for netlist in build/xschem/*.spice; do
    sed -E "s/^X(R[^ ]*) ([^ ]+) ([^ ]+) [^ ]+ sky130_fd_pr__res_xhigh_po_5p73 L=80 .*$/RX\1 \2 \3 28.231k/" \
        "$netlist" > "$copy/$(basename "$netlist")"
done
if grep -q res_xhigh_po "$copy"/*.spice; then
    echo "noise_resistors: a resistor unit was not replaced in $copy"
    exit 1
fi
sed -e "s#^schematic = .*#schematic = \"$copy/{cell}.spice\"#" signoff/selfcal_ref.toml \
    > "$copy/selfcal_ref.toml"
signoff sim "$copy/selfcal_ref.toml" noise --corner tt --schematic --out "$copy/sim" \
    | grep -E '^noise' || { echo "noise_resistors: the run with plain units failed"; exit 1; }
