#!/usr/bin/env bash
# Trim search through the stock ORFS flow on sky130hd, then its slack and routing figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/cal_sar/base
logs=$work/logs/sky130hd/cal_sar/base

# Tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow: FLOW_HOME does not hold the ORFS Makefile" >&2
  exit 1
fi
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "run_flow: missing tool $tool" >&2; exit 1; }
done

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# RTL to routed layout
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! nice -n 10 "${flow[@]}" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Slack at each corner, one Liberty view a session
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
  if [ -z "$lib" ] || [ ! -f "$lib" ]; then
    echo "run_flow: no Liberty view for the $corner corner" >&2
    exit 1
  fi
  if ! FLOW_RESULTS=$results CORNER_LIB=$lib SDC_FILE=$root/flow/cal_sar.sdc \
      nice -n 10 openroad -exit -no_init "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1; then
    tail -n 20 "$work/slack_$corner.log" >&2
    echo "run_flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

cd "$root"
python3 -m klondike.flow_report --slow "$work/slack_slow.log" --fast "$work/slack_fast.log" \
  --route "$logs/5_2_route.json"
