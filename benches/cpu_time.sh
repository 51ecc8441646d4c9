#!/bin/sh
# CPU seconds of the ngspice process whose shell command runs this script
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(sed 's/.*) //' /proc/"$pid"/stat | cut -d' ' -f2)
done
[ "$pid" -gt 1 ] || { echo "cpu_time: no ngspice process above this shell" >&2; exit 1; }
sed 's/.*) //' /proc/"$pid"/stat | awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($12 + $13) / tick}'
