#!/bin/bash
# forgeclapp cal: the calibration at the highest and at the lowest band edge, one
# ngspice run each, one after the other. A [[bench]] command of signoff: it reads
# SIGNOFF_HEADER (models, seed, corner), SIGNOFF_NETLIST (the cells) and
# SIGNOFF_DIR, and starts in the project's root.
set -euo pipefail

root=$PWD
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
test -f build/cosim/cal_sar.so || { echo "cal: build/cosim/cal_sar.so is missing (make cosim)"; exit 1; }
sed "s|\$ROOT|$root|g" design/cal_logic.sp > "$SIGNOFF_DIR/cal_logic.sp"

# figures that each edge deck must print
figures="vbn_mv cycles swing_vppd lo_vppd itotal_ma final_code"
failed=0
# Both edges search from enable at 5 ns: the first decision comes at the 150 ns clock edge,
# cal_done near 410 ns, and the first tracking decision cannot come before the 450 ns edge.
# The swing is read from 412 to 422 ns, just after cal_done with tracking running, 22 ns
# after the last code change. Highest edge: band 00, vtune 0.1 V. Lowest edge: band 11 from
# the operating point on, vtune 1.1 V; the logic bench covers a band change mid-search.
edge_high="vtune_level=0.1 band0_bit=0 band1_bit=0 band_initial_bit=0 band_time=1 start=5n window_from=412n stop=422n restart=0"
edge_low="vtune_level=1.1 band0_bit=1 band1_bit=1 band_initial_bit=1 band_time=1 start=5n window_from=412n stop=422n restart=0"
for edge in high low; do
    deck=$SIGNOFF_DIR/cal_$edge.sp
    log=$SIGNOFF_DIR/cal_$edge.log
    parameters=edge_$edge
    cat > "$deck" <<DECK
* forgeclapp cal, $edge band edge
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/design/forgeclapp.sp
.include $SIGNOFF_DIR/cal_logic.sp
.param ${!parameters}
.include $root/bench/cal_edge.sp
.end
DECK
    start=$(date +%s)
    status=0
    (cd "$SIGNOFF_DIR" && exec /usr/bin/time -f "%U %S" -o "cal_$edge.time" ngspice -b "cal_$edge.sp" > "$log" 2>&1) || status=$?
    # time writes a line on the exit status first when it is not 0
    read -r user system < <(tail -1 "$SIGNOFF_DIR/cal_$edge.time") || true
    echo "cal $edge edge: ngspice exit $status, cpu ${user:-?} s user, ${system:-?} s system, $(( $(date +%s) - start )) s wall"
    problems=$(grep -E "^(Error|ERROR|Fatal|FATAL)\b|^error:|Timestep too small|simulation\(s\) aborted|interrupted due to error|^cal: " "$log" || true)
    for figure in $figures; do
        grep -qE "^$figure = -?[0-9]" "$log" || problems+=$'\n'"cal: no $figure"
    done
    if [ "$status" -ne 0 ] || [ -n "$problems" ]; then
        echo "cal $edge edge failed; see $log"
        echo "$problems" | sed '/^$/d' | head -20
        failed=1
        continue
    fi
    for figure in $figures; do
        line=$(grep -E "^$figure = -?[0-9]" "$log" | tail -1)
        if [ "$figure" = final_code ]; then
            echo "${line/final_code/final_code_$edge}"
        else
            echo "$line"
        fi
    done
done
exit $failed
