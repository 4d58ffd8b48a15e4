#!/bin/bash
# Verilator testbench of the calibration logic: prints failures = N

set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
build=$out/logic_tb_obj
mkdir -p "$out"
rm -rf "$build"

# build
if ! verilator --binary --timing -j 2 --timescale 1ns/1ps --no-sched-zero-delay -Wno-WIDTH --top-module logic_tb -Mdir "$build" -o logic_tb \
        "$root/rtl/habchop_ctrl.sv" "$root/benches/logic/channel_model.sv" "$root/benches/logic/logic_tb.sv" \
        > "$out/logic_build.log" 2>&1; then
    tail -30 "$out/logic_build.log" >&2
    echo "logic: the Verilator build failed ($out/logic_build.log)" >&2
    exit 1
fi

# run
"$build/logic_tb" > "$out/logic_run.log" 2>&1
status=$?
cat "$out/logic_run.log"
if [ $status -ne 0 ]; then
    echo "logic: the testbench stopped with status $status" >&2
    exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$out/logic_run.log"; then
    echo "logic: the testbench printed no failure count" >&2
    exit 1
fi
