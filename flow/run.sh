#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   OpenROAD flow of cqc_logic, RTL to final reports
# ----------------------------------------------------------------------------
set -euo pipefail

flow="$(cd "$(dirname "$0")" && pwd)"
work="${1:-$flow/../build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME is not set (the flow folder of OpenROAD-flow-scripts)}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "error: no Makefile under FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# A fresh run every time, since the flow's make does not follow the config
for part in logs objects reports results; do
  rm -rf "$work/$part/ihp-sg13g2/cqc_logic"
done

exec make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
  NUM_CORES="${NUM_CORES:-2}" finish
