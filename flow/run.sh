#!/usr/bin/env bash
# ganfll_phasegen from RTL to a routed, filled layout in the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=$(nproc)
(( cores > 2 )) && cores=2

# every run starts from the RTL
rm -rf "$work"/{logs,objects,reports,results}

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" GANFLL_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores"
