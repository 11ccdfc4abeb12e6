#!/bin/bash
# sar_bench: cal_sar's self-checking Verilator bench. A command bench of signoff
# (no corners): builds in $SIGNOFF_DIR (or build/sar_bench), runs, and prints
# "failures = N" only when the build and the run both succeed.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_bench}
mkdir -p "$work"
cd "$work"
rm -rf obj_dir

command -v verilator > /dev/null || { echo "sar_bench: verilator not found"; exit 1; }
# The run takes under a second, so the C++ is built unoptimised: half the build's CPU.
start=$(date +%s)
if ! /usr/bin/time -f "%U %S" -o build.time \
    verilator --binary --timing --timescale 1ns/1ps --top-module cal_sar_bench \
    --build-jobs 2 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -o cal_sar_bench \
    "$root/rtl/cal_sar.sv" "$root/rtl/bench/cal_sar_bench.sv" > build.log 2>&1; then
    tail -30 build.log
    echo "sar_bench: the Verilator build failed; see $work/build.log"
    exit 1
fi
read -r build_user build_system < <(tail -1 build.time)

status=0
/usr/bin/time -f "%U %S" -o run.time obj_dir/cal_sar_bench > simulation.log 2>&1 || status=$?
read -r run_user run_system < <(tail -1 run.time) || true
echo "sar_bench: cpu ${build_user}+${build_system} s build, ${run_user:-?}+${run_system:-?} s run, $(( $(date +%s) - start )) s wall"
# The figure counts only from a run that finished; anything else voids it.
figures=$(grep -cE '^failures = [0-9]+$' simulation.log || true)
if [ "$status" -ne 0 ] || [ "$figures" -ne 1 ] || ! grep -q -- '- .*: Verilog \$finish' simulation.log; then
    grep -vE '^failures = ' simulation.log | tail -30
    echo "sar_bench: the run failed (exit $status, $figures figure lines); see $work/simulation.log"
    exit 1
fi
grep -vE '^failures = ' simulation.log
grep -E '^failures = [0-9]+$' simulation.log
