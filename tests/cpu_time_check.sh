#!/usr/bin/env bash
# benches/cpu_time.sh against the CPU time that bash measures for a busy process named ngspice,
# and with no ngspice above it, where it must fail
set -u
cd "$(dirname "$0")/.."
work=build/tests/cpu_time
mkdir -p "$work"

# The kernel names a script's process after the script's file, so this stands in for ngspice.
cat > "$work/ngspice" <<'SCRIPT'
#!/bin/sh
i=0
while [ "$i" -lt 1000000 ]; do i=$((i + 1)); done
sh benches/cpu_time.sh
SCRIPT
chmod +x "$work/ngspice"

TIMEFORMAT='%U %S'
{ time "$work/ngspice" > "$work/known.log"; } 2> "$work/known.time"
read -r user system < "$work/known.time"
measured=$(sed -n 's/^cpu_s = \([0-9.]*\)$/\1/p' "$work/known.log")
if [ -z "$measured" ]; then
    echo "FAIL cpu time: no cpu_s figure"
    exit 1
fi
if ! awk -v got="$measured" -v user_s="$user" -v system_s="$system" 'BEGIN {
        total = user_s + system_s
        exit !(total > 0.5 && got > 0.8 * total - 0.1 && got < 1.2 * total + 0.1) }'; then
    echo "FAIL cpu time: cpu_s = $measured against $user s user and $system s system"
    exit 1
fi

if sh benches/cpu_time.sh > "$work/orphan.log" 2>&1 || grep -q '^cpu_s' "$work/orphan.log"; then
    echo "FAIL cpu time: a figure without an ngspice process"
    exit 1
fi
echo "PASS cpu time: cpu_s = $measured against $user s user and $system s system"
