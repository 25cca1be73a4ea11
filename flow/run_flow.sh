#!/usr/bin/env bash
# Trim logic through the stock OpenROAD flow, then its violations and slack
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

# Every run starts clean, so no report can come from an earlier run.
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > flow.log 2>&1 || { tail -n 40 flow.log >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow took $((SECONDS - start)) s" >&2

python3 "$root/tools/flow_figures.py" "$work"
