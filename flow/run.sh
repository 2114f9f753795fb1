#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# FLOW
# With --figures FOLDER the figures are read from an earlier run's WORK_HOME.
if [ "${1:-}" = "--figures" ]; then
  work=${2:?--figures needs a work folder}
else
  if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2
    exit 1
  fi
  work=$root/build/flow
  rm -rf "$work"
  mkdir -p "$work"
  # The flow gets two threads, because on a busy machine the placer's threads spin and global
  # placement took 90 s instead of one.
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
      "$work/logs/ihp-sg13g2/sequencer/base/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
  fi
fi

# FIGURES
python3 - "$work/logs/ihp-sg13g2/sequencer/base" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])


def metric(stage, key):
    path = logs / f"{stage}.json"
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"{path}: no {key} ({error!r})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{path}: {key} is {value!r}, not a number")
    return value


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
violations = metric("5_2_route", "detailedroute__route__drc_errors")
area = metric("6_report", "finish__design__instance__area__stdcell")
cells = metric("6_report", "finish__design__instance__count__stdcell")

print(f"standard cells: {cells} of {area:.1f} um2, fill excluded")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {violations}")
PYTHON
