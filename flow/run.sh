#!/usr/bin/env bash
# pll_ctrl through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Run abc under a short TMPDIR, because it hangs under a long one.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: pll_ctrl in $work on $NUM_CORES cores"

# run the flow from synthesis to the final GDS
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
echo "flow: finished, results in $work/results/ihp-sg13g2/pll_ctrl/base"
