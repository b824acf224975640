#!/bin/sh
# CPU time of the ngspice run that calls this script: "shell sh $ROOT/benches/cpu_time.sh"

# ngspice's own timers give wall-clock time, so we read the process's user plus system ticks
pid=$$
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15) / tick }' /proc/"$pid"/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "cpu_time.sh: no ngspice process above this one" >&2
exit 1
