#!/bin/sh
# usage: flow/run.sh [run folder], by default build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# yosys's abc hangs with a long TMPDIR or no TERM
TMPDIR=$(mktemp -d /tmp/sq.XXXX)
trap 'rm -rf "$TMPDIR"' EXIT
export TMPDIR TERM="${TERM:-dumb}"

# every run starts clean, and the flow writes some files into its working folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
