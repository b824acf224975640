#!/usr/bin/env bash
# cal_sar's bench and reset test in Icarus around the model, on the RTL and on the netlist
#   bash benches/logic.sh [--rtl FILE] [--netlist FILE] [--parameters "FILE ..."] [--work DIR]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/cal_sar.sv
netlist=$root/build/logic/cal_sar.v
parameters="$root/model/parameters/tt.txt $root/model/parameters/ss_cold.txt $root/model/parameters/ff_hot.txt"
work=${SIGNOFF_DIR:-$root/build/logic}/logic_bench

while [ $# -gt 0 ]; do
    case $1 in
        --rtl) rtl=$2 ;;
        --netlist) netlist=$2 ;;
        --parameters) parameters=$2 ;;
        --work) work=$2 ;;
        *) echo "logic.sh: unknown option $1" >&2; exit 2 ;;
    esac
    shift 2
done

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$rtl" "$netlist" $parameters; do
    [ -f "$file" ] || { echo "logic.sh: no file $file" >&2; exit 1; }
done
mkdir -p "$work"

# Reads the summary line of a run, or stops the bench when the run did not reach it.
summary() {
    local log=$1 pattern=$2
    local line
    line=$(grep -E "$pattern" "$log" | tail -1) || true
    if [ -z "$line" ]; then
        echo "logic.sh: $log has no summary line" >&2
        tail -5 "$log" >&2
        exit 1
    fi
    echo "$line"
}

failures=0
unknown=0
for view in rtl netlist; do
    if [ $view = rtl ]; then design=$rtl; else design=$netlist; fi

    for bench in logic_bench logic_reset_bench; do
        source_file=$root/benches/logic_tb.sv
        [ $bench = logic_reset_bench ] && source_file=$root/benches/logic_reset_tb.sv
        iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s $bench -o "$work/${bench}_$view.vvp" \
            "$source_file" "$root/model/selfcal_ref_model.sv" "$design" \
            "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
            > "$work/${bench}_$view.compile.log" 2>&1 \
            || { cat "$work/${bench}_$view.compile.log" >&2; exit 1; }
    done

    # the search at each corner's parameters
    for file in $parameters; do
        log=$work/logic_bench_${view}_$(basename "$file" .txt).log
        vvp -n "$work/logic_bench_$view.vvp" +model_parameters="$file" > "$log" 2>&1 \
            || { tail -5 "$log" >&2; exit 1; }
        line=$(summary "$log" '^logic_bench: [0-9]+ checks, [0-9]+ failed, [0-9]+ calibrations$')
        read -r checks failed calibrations < <(echo "$line" | tr -dc '0-9 ' | awk '{print $1, $2, $3}')
        [ "$checks" -gt 0 ] && [ "$calibrations" -gt 0 ] \
            || { echo "logic.sh: $log ran no checks" >&2; exit 1; }
        failures=$((failures + failed))
        echo "logic $view $(basename "$file"): $checks checks, $failed failed" >&2
    done

    # resets at the first corner's parameters
    log=$work/logic_reset_bench_$view.log
    vvp -n "$work/logic_reset_bench_$view.vvp" +model_parameters="${parameters%% *}" > "$log" 2>&1 \
        || { tail -5 "$log" >&2; exit 1; }
    line=$(summary "$log" '^logic_reset: [0-9]+ checks, [0-9]+ unknown, [0-9]+ wrong$')
    read -r checks x_bits wrong < <(echo "$line" | tr -dc '0-9 ' | awk '{print $1, $2, $3}')
    [ "$checks" -gt 0 ] || { echo "logic.sh: $log ran no checks" >&2; exit 1; }
    unknown=$((unknown + x_bits))
    failures=$((failures + wrong))
    echo "logic $view reset: $checks checks, $x_bits unknown outputs, $wrong wrong" >&2
done

echo "failures = $failures"
echo "x_outputs = $unknown"
