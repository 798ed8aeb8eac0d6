#!/usr/bin/env bash
# =============================================================================
# run_flow.sh        Controller through the stock OpenROAD flow
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
# One thread: on two, OpenSTA's threaded latch search crashed the flow in
# global routing now and then (design notes, section 3); one thread routes the
# same netlist and wire.
cores=${NUM_CORES:-1}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

# Every run starts clean, so that no stage is taken from an older RTL.
rm -rf "$work"
mkdir -p "$work"

export TMPDIR=${TMPDIR:-/tmp}
start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    DEMKEY_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 && status=0 || status=$?
grep -E '^\[(ERROR|WARNING (GRT|DRT|RSZ|CTS))|^Error' "$work/flow.log" | grep -v 'DRT-0349' || true
echo "flow: exit $status after $(( $(date +%s) - start )) s, log in $work/flow.log"
exit "$status"
