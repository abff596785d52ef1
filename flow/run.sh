#!/usr/bin/env bash
# ==============================================================================
# run.sh  --  mdll_ctrl through the stock ORFS flow to detailed routing
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# Nothing is reused from an earlier run.
rm -rf "$work"
mkdir -p "$work"

# abc in Yosys can hang on a long TMPDIR.
export TMPDIR=/tmp

orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

"${orfs[@]}" route
"${orfs[@]}" elapsed | tee "$work/elapsed.txt"
