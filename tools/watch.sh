#!/bin/sh
# Every INTERVAL seconds while PID lives, one line for each ngspice record running under FOLDER:
# its record, CPU time so far and elapsed time.
# usage: watch.sh PID FOLDER [INTERVAL]
watched=$1
folder=$(cd "$2" 2>/dev/null && pwd) || { echo "watch.sh: no folder $2" >&2; exit 1; }
interval=${3:-60}
ticks=$(getconf CLK_TCK)
start=$(date +%s)
while kill -0 "$watched" 2>/dev/null; do
  sleep "$interval"
  now=$(( $(date +%s) - start ))
  for stat in /proc/[0-9]*/stat; do
    pid=${stat#/proc/}; pid=${pid%/stat}
    [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] || continue
    deck=$(tr '\0' ' ' < /proc/$pid/cmdline 2>/dev/null | awk '{print $NF}')
    case "$deck" in "$folder"/*) ;; *) continue ;; esac
    record=${deck#"$folder"/}; record=${record%/run.sp}
    cpu=$(awk -v ticks="$ticks" '{printf "%.0f", ($14 + $15) / ticks}' "$stat" 2>/dev/null)
    echo "[$now s] $record: ${cpu} CPU-s"
  done
done
