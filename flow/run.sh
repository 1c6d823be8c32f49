#!/bin/sh
# Control logic through the stock OpenROAD flow for sky130hd, results under build/flow
set -e

PROJECT_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export PROJECT_ROOT
WORK_HOME=$PROJECT_ROOT/build/flow

# Stale results would let make skip a stage.
for stage_folder in results logs reports objects; do
  rm -rf "${WORK_HOME:?}/$stage_folder"
done
mkdir -p "$WORK_HOME"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$WORK_HOME" finish
