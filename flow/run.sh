#!/bin/sh
# usage: sh flow/run.sh, from the project's root
set -u
root=$(pwd)
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/controller/base
reports=$work/reports/ihp-sg13g2/controller/base
logs=$work/logs/ihp-sg13g2/controller/base
mkdir -p "$work"

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "run.sh: the flow failed (exit $status), log in $work/flow.log" >&2
  exit 1
fi
awk '{printf "flow: %.0f s wall, %.0f CPU-s\n", $1, $2 + $3}' "$work/flow.time"

# SIGN-OFF CORNERS
# One openroad session for each corner, so that no delay of one corner leaks into the other.
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  mkdir -p "$work/timing/$corner"
  cat > "$work/timing/$corner/sta.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $liberty
read_sdc $root/flow/controller.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 -digits 4 > $work/timing/$corner/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $work/timing/$corner/hold.rpt
TCL
  if ! openroad -no_init -no_splash -exit -threads 1 "$work/timing/$corner/sta.tcl" \
      > "$work/timing/$corner/sta.log" 2>&1; then
    tail -n 20 "$work/timing/$corner/sta.log"
    echo "run.sh: timing at $corner failed" >&2
    exit 1
  fi
done

# FIGURES
exec python3 "$root/flow/reports.py" \
  --setup "$work/timing/slow/setup.rpt" "$work/timing/fast/setup.rpt" \
  --hold "$work/timing/slow/hold.rpt" "$work/timing/fast/hold.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
