#!/usr/bin/env bash
# Build and run the balf_cal testbench; prints bench_failures and reset_unknowns
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
parameters=$root/tests/cases/model/parameters.txt
mkdir -p "$work"
cd "$work"

# No model without its parameters, even under sign-off
if [ ! -r "$parameters" ]; then
    echo "balf_cal testbench: can't read the model parameters $parameters" >&2
    exit 1
fi

if ! iverilog -g2012 -Wall -o balf_cal_tb.vvp \
    "$root/rtl/balf_cal.sv" "$root/model/balf_model.sv" "$root/tests/logic/balf_cal_tb.sv"; then
    echo "balf_cal testbench: iverilog failed" >&2
    exit 1
fi
if ! vvp -n balf_cal_tb.vvp "+parameters=$parameters" +seed=1 > balf_cal_tb.log; then
    grep '^balf_model:' balf_cal_tb.log >&2 || true
    echo "balf_cal testbench: vvp failed; see $PWD/balf_cal_tb.log" >&2
    exit 1
fi
grep '^FAIL' balf_cal_tb.log >&2 || true

# A run that stopped before printing both figures has not checked anything
figures=()
for figure in bench_failures reset_unknowns; do
    line=$(grep -E "^$figure = [0-9]+\$" balf_cal_tb.log | tail -n 1 || true)
    if [ -z "$line" ]; then
        echo "balf_cal testbench: no $figure in $PWD/balf_cal_tb.log" >&2
        exit 1
    fi
    figures+=("$line")
done

status=0
for line in "${figures[@]}"; do
    echo "$line"
    [ "${line##* = }" = 0 ] || status=1
done

# Sign-off judges the figures itself; a hand or make run stops on a failure
if [ -n "${SIGNOFF_DIR:-}" ]; then
    exit 0
fi
exit "$status"
