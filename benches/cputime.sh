#!/bin/sh
# CPU time of the ngspice process that runs the calling deck (ngspice's own rusage
# gives elapsed time only)
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cputime.sh: no ngspice process above this shell" >&2
  exit 1
fi
set -- $(cut -d' ' -f14,15 /proc/$pid/stat)
ticks=$(getconf CLK_TCK)
awk -v user="$1" -v kernel="$2" -v ticks="$ticks" 'BEGIN { printf "cpu_s = %.1f\n", (user + kernel) / ticks }'
