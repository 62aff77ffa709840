#!/usr/bin/env bash
# Stock ORFS flow for balf_cal, synthesis to the finished block, with its work in WORK_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 WORK_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?must name the ORFS flow folder}"
: "${PDK_ROOT:?must name the PDK folder}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")

# ORFS writes into its working directory, so that must be outside the flow's own
# tree and outside whatever git tracks in the checkout.
case "$work/" in
    "$(realpath "$FLOW_HOME")"/*)
        echo "$0: $work is inside FLOW_HOME" >&2
        exit 2 ;;
esac
root=$(git -C "$flow_dir" rev-parse --show-toplevel 2> /dev/null || true)
if [ -n "$root" ]; then
    case "$work/" in
        "$root"/*)
            if ! git -C "$root" check-ignore -q "$work"; then
                echo "$0: $work is in the checkout's tracked tree; use build/ or SIGNOFF_DIR" >&2
                exit 2
            fi ;;
    esac
fi

mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=1)
"${orfs[@]}" clean_all
"${orfs[@]}" finish
