#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    Test register through the ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

here="$(cd "$(dirname "$0")" && pwd)"
work="$(mkdir -p "${1:-$here/../build/flow}" && cd "${1:-$here/../build/flow}" && pwd)"
cores="${NUM_CORES:-2}"

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# RTL to GDS
# The default target stops at the final report. The flow's lvs target fails
# with the kit as installed, so it is never called.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores"

# slack per corner
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    print-PLATFORM_DIR print-RESULTS_DIR >"$work/paths.txt"
export PLATFORM_DIR="$(sed -n 's/^PLATFORM_DIR: //p' "$work/paths.txt")"
export RESULTS_DIR="$(sed -n 's/^RESULTS_DIR: //p' "$work/paths.txt")"
openroad -no_init -no_splash -exit "$here/slack.tcl" >"$work/slack.log"
