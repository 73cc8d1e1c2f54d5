#!/usr/bin/env bash
# Usage: flow/run.sh OUT [TARGET]
# With TARGET finish (the default) the whole flow runs and the figures are printed; with synth
# only Yosys runs.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUT [TARGET]}")
target=${2:-finish}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$out" && mkdir -p "$out"

# The flow runs from the output folder, so that no file of it lands in FLOW_HOME. One thread,
# as the machine is shared.
cd "$out"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ICESLOPE_ROOT="$root"
      WORK_HOME="$out" NUM_CORES=1)
if ! "${orfs[@]}" "$target" > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed at target $target, log in $out/flow.log"
  exit 1
fi
[ "$target" = finish ] || exit 0

# SLACK AND FIGURES
# `make run` pipes through tee, so a failed OpenROAD shows only as a missing report in figures.py.
"${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack > slack.log 2>&1 < /dev/null
python3 "$root/flow/figures.py" "$out"
