#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh    Logic flow bench, figures from the flow's reports
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"

# The flow's own output goes to a log, and only the figures are printed.
if ! bash "$root/flow/run_flow.sh" "$work/orfs" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  exit 1
fi
python3 "$root/scripts/flow_figures.py" "$work/orfs"
