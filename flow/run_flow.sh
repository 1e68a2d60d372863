#!/usr/bin/env bash
# The SAR logic through the stock OpenROAD flow ($FLOW_HOME, sky130hd) into WORK:
#   flow/run_flow.sh WORK
# then prints violations, setup_slack_ns and hold_slack_ns from its final reports.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh WORK" >&2
  exit 2
fi
: "${FLOW_HOME:?must name the OpenROAD flow (the folder of its Makefile)}"
: "${PDK_ROOT:?must name the kit}"

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$(realpath -e "$FLOW_HOME")
work=$(realpath -m "$1")
case "$work/" in
  "$flow"/*) echo "error: WORK ($work) lies inside FLOW_HOME" >&2; exit 2;;
esac
mkdir -p "$work"

# One thread for every OpenROAD step, because CI runs the flow beside the benches. KLayout's DRC
# keeps the platform deck's own threads(4), but on this block it runs about 10 s on one core.
threads=1

# Every step runs afresh: the flow's make would keep results that look newer than their inputs.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/home"
mkdir -p "$work/home"

# The tools get an empty HOME of the run's own, so no user setting reaches them.
start=$(date +%s)
if ! HOME="$work/home" make -C "$flow" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$threads finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s, $threads thread"

python3 "$root/scripts/flow_figures.py" "$work"
