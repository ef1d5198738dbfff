#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
mkdir -p "$out"
rm -rf "$work"

# the stock flow keeps its results, logs and reports under WORK_HOME
orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" "$@"
}

start=$(date +%s)
if ! orfs finish >"$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow failed, see $out/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >"$out/wall.txt"

results=$work/results/sky130hd/ctrl/base
reports=$work/reports/sky130hd/ctrl/base
logs=$work/logs/sky130hd/ctrl/base

# each corner timed on the final layout in a session of its own, with the flow's own Liberty
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
  [ -f "$liberty" ] || { echo "no Liberty file for the $corner corner: '$liberty'" >&2; exit 1; }
  if ! CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef CTRL_LIB=$liberty \
      CTRL_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" >"$out/slack_$corner.log" 2>&1; then
    tail -n 20 "$out/slack_$corner.log" >&2
    echo "timing at the $corner corner failed, see $out/slack_$corner.log" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" "$reports" "$logs" "$out"
