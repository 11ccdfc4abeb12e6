#!/bin/bash
# sar_reset: cal_sar's reset test in Icarus. A command bench of signoff (no
# corners): builds and runs in $SIGNOFF_DIR (or build/sar_reset), and prints
# "unknown_outputs = N" only when the build and the run both succeed.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar_reset}
mkdir -p "$work"
cd "$work"
rm -f cal_sar_reset.vvp

command -v iverilog > /dev/null || { echo "sar_reset: iverilog not found"; exit 1; }
command -v vvp > /dev/null || { echo "sar_reset: vvp not found"; exit 1; }
if ! /usr/bin/time -f "%U %S" -o build.time iverilog -g2012 -Wall -Wno-timescale -o cal_sar_reset.vvp \
    -s cal_sar_reset "$root/rtl/bench/cal_sar_reset.sv" "$root/rtl/cal_sar.sv" > build.log 2>&1; then
    cat build.log
    echo "sar_reset: the Icarus build failed; see $work/build.log"
    exit 1
fi
read -r build_user build_system < <(tail -1 build.time)

status=0
/usr/bin/time -f "%U %S" -o run.time vvp -n cal_sar_reset.vvp > simulation.log 2>&1 || status=$?
read -r run_user run_system < <(tail -1 run.time) || true
echo "sar_reset: cpu ${build_user}+${build_system} s build, ${run_user:-?}+${run_system:-?} s run"
figures=$(grep -cE '^unknown_outputs = [0-9]+$' simulation.log || true)
if [ "$status" -ne 0 ] || [ "$figures" -ne 1 ] || grep -qiE '^(error|.*: error)' simulation.log; then
    grep -vE '^unknown_outputs = ' simulation.log | tail -30
    echo "sar_reset: the run failed (exit $status, $figures figure lines); see $work/simulation.log"
    exit 1
fi
grep -vE '^unknown_outputs = ' build.log simulation.log | sed 's/^[^:]*://' || true
grep -E '^unknown_outputs = [0-9]+$' simulation.log
