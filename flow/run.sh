#!/usr/bin/env bash
# Runs the trim engine through the stock ORFS flow: flow/run.sh OUT_DIR [MAKE_VARIABLE=VALUE ...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUT_DIR [MAKE_VARIABLE=VALUE ...]" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
shift

# Tools
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
compgen -G "$root/rtl/*.sv" >/dev/null || { echo "flow: no rtl/*.sv" >&2; exit 1; }

# A fresh run: make tracks the sources but not config.mk or the SDC
for part in logs objects reports results; do
  rm -rf "$out/$part/sky130hd/redramp_trim"
done

# Two cores keep the flow beside the simulations.
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES="${FLOW_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  "$@" finish
