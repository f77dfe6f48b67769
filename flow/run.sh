#!/usr/bin/env bash
# the answer logic through the stock flow up to its final report, no GDS: flow/run.sh WORK_DIR [TARGET]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "$1" && cd "$1" && pwd)"
target="${2:-report}"
results="$work/results/ihp-sg13g2/answer/base"
logs="$work/logs/ihp-sg13g2/answer/base"

case "$target" in
  synth) goal="$results/1_2_yosys.v" ;;
  report) goal="$logs/6_report.log" ;;
  *) echo "unknown target $target" >&2; exit 2 ;;
esac

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$goal"
