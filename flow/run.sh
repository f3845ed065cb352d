#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi
for program in make openroad yosys klayout python3; do
  command -v "$program" > /dev/null || { echo "run.sh: missing tool: $program" >&2; exit 1; }
done
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

work=$root/build/flow
stage=sky130hd/sequencer/base
orfs=(make -C "$FLOW_HOME" -j 1 DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# STOCK FLOW
# Every run starts from an empty folder, so no stage is taken from an older
# run. The stock lvs target fails with the installed kit and is left out.
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# CORNER TIMING
# Each corner is timed in a session of its own, on the final database with the
# flow's extraction and the committed SDC. The flow's last report gives only
# the worst over both corners loaded together.
timing=()
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ ! -f "$liberty" ]; then
    echo "run.sh: no Liberty file for the $corner corner ($liberty)" >&2
    exit 1
  fi
  CORNER_LIBERTY=$liberty FLOW_RESULTS=$work/results/$stage FLOW_SDC=$root/flow/sequencer.sdc \
    CORNER_FIGURES=$work/timing_$corner.txt \
    openroad -no_init -exit -threads 1 "$root/flow/corner_timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { echo "run.sh: timing at the $corner corner failed, see $work/timing_$corner.log" >&2; exit 1; }
  timing+=("$corner=$work/timing_$corner.txt")
done

# FIGURES
# Violations add the detailed router's last DRC report, the antenna check
# after routing (in the route step's metrics) and KLayout's DRC count of the
# final GDS.
python3 scripts/flow_figures.py \
  --route-drc "$work/reports/$stage/5_route_drc.rpt" \
  --route-metrics "$work/logs/$stage/5_2_route.json" \
  --layout-drc "$work/reports/$stage/6_drc_count.rpt" \
  --timing "${timing[@]}"
