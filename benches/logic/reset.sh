#!/bin/bash
# Icarus reset test of the calibration logic: prints unknown_outputs = N

set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
rm -f "$out/reset_tb.vvp"

# build
if ! iverilog -g2012 -o "$out/reset_tb.vvp" "$root/rtl/habchop_ctrl.sv" "$root/rtl/habchop_cosim.v" \
        "$root/benches/logic/reset_tb.sv" > "$out/reset_build.log" 2>&1; then
    cat "$out/reset_build.log" >&2
    echo "reset: the Icarus build failed" >&2
    exit 1
fi

# run
vvp -n "$out/reset_tb.vvp" > "$out/reset_run.log" 2>&1
status=$?
cat "$out/reset_run.log"
if [ $status -ne 0 ]; then
    echo "reset: the test stopped with status $status" >&2
    exit 1
fi
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset_run.log"; then
    echo "reset: the test printed no count of unknown outputs" >&2
    exit 1
fi
