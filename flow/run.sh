#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# ORFS FROM SYNTHESIS TO FINAL
# The flow's own make lvs is not run, because it fails as installed.
if ! make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# FIGURES
python3 tools/flow_figures.py "$work"
