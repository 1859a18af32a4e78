#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
for tool in yosys openroad; do
	command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# Every run starts from an empty folder, so no stale report can stand in for a missing one.
rm -rf build/flow
mkdir -p build/flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow FLOW_VARIANT=base \
	finish > build/flow/flow.log 2>&1 || { tail -40 build/flow/flow.log; exit 1; }
