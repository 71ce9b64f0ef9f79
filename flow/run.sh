#!/usr/bin/env bash
# Stock OpenROAD flow on dapsel_sequencer, out of tree under build/flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# A partial run from an earlier source must never be read, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# make lvs is left out because it fails as installed.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    DAPSEL_ROOT="$root" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }
