#!/usr/bin/env bash
# ============================================================================
# run.sh        encoder through the stock flow on sky130hd
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$PWD/build/flow

if [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: no stock flow in $FLOW_HOME" >&2
  exit 1
fi

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" "${@:-finish}"
