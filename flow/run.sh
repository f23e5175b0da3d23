#!/usr/bin/env bash
# timbre_ctrl through the stock OpenROAD flow
# Usage: flow/run.sh WORK_FOLDER [TARGET [VARIABLE=VALUE ...]]
# Runs the ASAP7 flow from RTL to the final GDS in WORK_FOLDER (never in the
# source tree) with NUM_CORES cores (default 2). TARGET defaults to finish;
# 'run RUN_SCRIPT=flow/timing.tcl' runs a script in the flow's environment.
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_FOLDER [TARGET [VARIABLE=VALUE ...]]" >&2
  exit 2
fi
source_folder="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$source_folder/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
target="${2:-finish}"
shift $(( $# < 2 ? $# : 2 ))

# Refuse a work folder inside the sources
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*) echo "flow: $work lies in the source tree; give a folder under build/ or outside" >&2; exit 2 ;;
esac

# Check the tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: $FLOW_HOME/Makefile is missing" >&2; exit 1; }

# Run the flow
# Yosys's abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp
echo "flow: $target in $work with ${NUM_CORES:-2} cores" >&2
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$source_folder/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$target" "$@"
