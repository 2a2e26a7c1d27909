#!/usr/bin/env bash
# =============================================================================
# flow.sh -- pleolum_ctrl through the stock OpenROAD flow
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Variables given to the project's make (CORNER, VDD) would reach the flow's
# own make through MAKEFLAGS, where some of them mean something else.
unset MAKEFLAGS MFLAGS MAKELEVEL

# A fresh run every time, with the tools' own files kept out of HOME
rm -rf "$work"
mkdir -p "$work/home"
export HOME=$work/home

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow.sh: $(( $(date +%s) - start )) s on $cores cores" >&2

cd "$root"
python3 -m flow.report "$work"
