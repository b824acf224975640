#!/usr/bin/env bash
# What-if of the drift bench with the resistor's temperature coefficient restored:
# bash benches/resistor_tc.sh   (run by make resistor-tc, outside CI)
#
# ngspice drops tc1 and tc2 from the res_xhigh_po body, so every unit here is swapped for a
# plain 28.231 kOhm resistor (the L80 unit at 27 C, res_unit bench) carrying the kit's
# coefficients. This is a copy of the netlists under build/; the product is not touched.
set -euo pipefail
cd "$(dirname "$0")/.."

tc2=2.7e-6
for corner in tt ss_cold ff_hot; do
    signoff sim signoff/selfcal_ref.toml drift --corner "$corner" --schematic \
        --out "build/resistor_tc/none_$corner" | grep -E '^drift' || { echo "resistor_tc: drift failed at $corner"; exit 1; }
done
for tc1 in -1.47e-3 -2.47e-3; do
    copy=build/resistor_tc/tc1_$tc1
    rm -rf "$copy"
    mkdir -p "$copy"
    for netlist in build/xschem/*.spice; do
        sed -E "s/^(XR[^ ]*) ([^ ]+) ([^ ]+) [^ ]+ sky130_fd_pr__res_xhigh_po_5p73 L=80 .*$/\1 \2 \3 rtc_unit/" \
            "$netlist" > "$copy/$(basename "$netlist")"
        # the plain resistor is an R element, so the X prefix goes
        sed -i -E 's/^XR([^ ]* [^ ]+ [^ ]+ rtc_unit)$/RX\1/' "$copy/$(basename "$netlist")"
        sed -i -E "s/ rtc_unit$/ 28.231k tc1=$tc1 tc2=$tc2/" "$copy/$(basename "$netlist")"
    done
    if grep -q res_xhigh_po "$copy"/*.spice; then
        echo "resistor_tc: a resistor unit was not replaced in $copy"
        exit 1
    fi
    sed -e "s#^schematic = .*#schematic = \"$copy/{cell}.spice\"#" signoff/selfcal_ref.toml \
        > "$copy/selfcal_ref.toml"
    for corner in tt ss_cold ff_hot; do
        signoff sim "$copy/selfcal_ref.toml" drift --corner "$corner" --schematic \
            --out "$copy/sim_$corner" | grep -E '^drift' || { echo "resistor_tc: drift failed at $corner"; exit 1; }
    done
done
