#!/bin/bash
# flash_encoder through the OpenROAD flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_DIR=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
WORK=$(cd "$1" && pwd)

# check the tools and the kit
for tool in make yosys openroad klayout; do
    command -v $tool >/dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no OpenROAD flow under $FLOW_HOME" >&2; exit 1; }
test -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "run.sh: no sky130_fd_sc_hd Liberty under $PDK_ROOT" >&2; exit 1; }

# Run the stock flow from the work folder, so that nothing is written into
# FLOW_HOME or the project. LVS is left out because it fails as installed.
cd "$WORK"
rm -rf logs objects reports results
flow() {
    make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$FLOW_DIR/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="${NUM_CORES:-2}" "$@"
}
for step in synth floorplan place cts route finish; do
    echo "run.sh: $step"
    flow $step
done

# time the final result at both corners
echo "run.sh: timing"
flow run RUN_SCRIPT="$FLOW_DIR/timing.tcl" RUN_LOG_NAME_STEM=timing
echo "run.sh: done in $WORK"
