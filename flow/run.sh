#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

inside=0
case "$root/" in "${work%/}/"*) inside=1 ;; esac
case "$work/" in "$root/build/"*) ;; "$root/"*) inside=1 ;; esac
if [ "$inside" = 1 ]; then
    echo "run.sh: $work overlaps the source tree; give a folder under build/ or outside the project" >&2
    exit 2
fi

# stale stages would be taken as done, and their reports read as this run's
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
mkdir -p "$work"

# variables given to an outer make would override the design's own settings
unset MAKEFLAGS MFLAGS MAKELEVEL

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
