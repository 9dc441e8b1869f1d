#!/bin/sh
# Build the sequencer through the stock OpenROAD flow into build/flow and print its slack and violations.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

python3 "$root/flow/figures.py" "$work"
