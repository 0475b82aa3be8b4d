#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
reports=$work/reports/sky130hd/sar_cal/base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys's ABC can hang with a long TMPDIR, so its scratch files go to /tmp.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# The flow saves its pictures through Qt, which wants a private runtime folder.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

# FLOW
# MAKEFLAGS is cleared so that the flow's own make runs one step at a time, whatever make called this script.
start=$SECONDS
if ! (cd "$work" && MAKEFLAGS= make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "sar_flow.sh: the flow failed, see $log" >&2
  exit 1
fi
echo "sar_flow.sh: flow finished in $((SECONDS - start)) s" >&2

# FIGURES
python3 "$root/flow/flow_figures.py" --corners slow,fast --inputs comp \
  --timing "$reports/6_corner_slack.rpt" --drc "$reports/5_route_drc.rpt"
