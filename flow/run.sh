#!/usr/bin/env bash
# ============================================================================
# run.sh : stock OpenROAD flow of abidqs_byte on sky130hd
# ============================================================================
# usage: flow/run.sh [MAKE TARGET ...]
# ABIDQS_RTL names another source folder with its own Makefile (default rtl/).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(cd "${ABIDQS_RTL:-$root/rtl}" && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Sources as rtl/Makefile lists them
sources=$(make -s --no-print-directory -C "$rtl" --eval 'abidqs-sources: ; @echo $(SOURCES)' abidqs-sources)
[ -n "$sources" ] || { echo "run.sh: no SOURCES in $rtl/Makefile" >&2; exit 1; }
ABIDQS_SOURCES=""
for file in $sources; do
  [ -f "$rtl/$file" ] || { echo "run.sh: missing $rtl/$file" >&2; exit 1; }
  ABIDQS_SOURCES="$ABIDQS_SOURCES $rtl/$file"
done
export ABIDQS_SOURCES
export ABIDQS_SDC=$root/flow/abidqs_byte.sdc
export ABIDQS_FLOW=$root/flow

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# One fresh run
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
