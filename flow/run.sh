#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-${SIGNOFF_DIR:-$project/build/flow}}
python=${PYTHON:-python3}
cores=2
flow_minutes=30
timing_minutes=5

: "${FLOW_HOME:?FLOW_HOME is not set}"
output=$(realpath -m "$output")
case "$output/" in
  "$project/flow/"* | "$project/rtl/"* | "$FLOW_HOME/"*)
    echo "flow: $output is inside the sources" >&2
    exit 1
    ;;
esac
mkdir -p "$output"

# ORFS THROUGH ROUTING, FINAL REPORT AND DRC
# A previous run is removed first, so no stale report can be read.
work=$output/orfs
rm -rf "$work"
start=$(date +%s)
if ! timeout "${flow_minutes}m" make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores \
    finish drc > "$output/flow.log" 2>&1; then
  tail -n 30 "$output/flow.log" >&2
  echo "flow: ORFS failed or ran out of time, see $output/flow.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/scan/base
reports=$work/reports/ihp-sg13g2/scan/base
logs=$work/logs/ihp-sg13g2/scan/base

# TIMING AT EACH LIBRARY ALONE
library=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$library/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$library/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! TIMING_LIBERTY=$liberty TIMING_ODB=$results/6_final.odb \
      TIMING_SPEF=$results/6_final.spef TIMING_SDC=$project/flow/constraint.sdc \
      timeout "${timing_minutes}m" openroad -exit -no_init -threads $cores \
      "$project/flow/timing.tcl" > "$output/timing_$corner.rpt" 2>&1; then
    tail -n 30 "$output/timing_$corner.rpt" >&2
    echo "flow: timing at $corner failed or ran out of time" >&2
    exit 1
  fi
done

# FIGURES
# violations adds the detailed router's DRC report, the antenna nets that check_antennas
# finds after the last routing pass, the KLayout DRC items other than density, and the
# slew, capacitance, fanout and check_setup problems at each library.
"$python" "$project/scripts/flow_report.py" \
  --route-drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --layout-drc "$reports/6_drc.lyrdb" \
  --slow "$output/timing_slow.rpt" \
  --fast "$output/timing_fast.rpt"
echo "flow: done in $(( $(date +%s) - start )) s" >&2
