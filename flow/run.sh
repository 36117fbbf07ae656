#!/usr/bin/env bash
# vdc_ctrl from RTL to a routed GDS with the stock OpenROAD flow
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "${1:-build/flow}")

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run.sh: FLOW_HOME does not point at the flow" >&2
    exit 1
fi

mkdir -p "$work"

# Yosys's abc hangs where TERM is unset and TMPDIR is long
export TERM=${TERM:-dumb}
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish
