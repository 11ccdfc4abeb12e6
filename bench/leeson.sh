#!/bin/bash
# forgeclapp leeson: the tank term of the phase-noise estimate at the eight band edges of
# one corner, two ngspice runs one after the other (tank and codes, then noise). A command
# bench of signoff, run by make leeson from a configuration under build/ (not CI): it
# reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP, and starts in the
# project's root.
set -euo pipefail

root=$PWD
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_TEMP:?}"

# run NAME: one deck, its CPU time and its errors
run() {
    local name=$1 status=0
    # ngspice's notes on stderr go apart, or they land inside the printed vectors
    (cd "$SIGNOFF_DIR" && exec /usr/bin/time -f "%U %S" -o "leeson_$name.time" ngspice -b "leeson_$name.sp" > "leeson_$name.log" 2> "leeson_$name.err") || status=$?
    read -r user system < <(tail -1 "$SIGNOFF_DIR/leeson_$name.time") || true
    echo "leeson $name: ngspice exit $status, cpu ${user:-?} s user, ${system:-?} s system"
    if [ "$status" -ne 0 ] || grep -qE "^(Error|ERROR|Fatal|FATAL)\b|^error:|Timestep too small|simulation\(s\) aborted|interrupted due to error|Transient op started|gmin stepping failed|source stepping failed" "$SIGNOFF_DIR/leeson_$name.log" "$SIGNOFF_DIR/leeson_$name.err"; then
        echo "leeson $name failed; see $SIGNOFF_DIR/leeson_$name.log"
        grep -hE "^(Error|ERROR|Fatal|FATAL)\b|^error:|Timestep too small|aborted|interrupted|Transient op|stepping failed" "$SIGNOFF_DIR/leeson_$name.log" "$SIGNOFF_DIR/leeson_$name.err" | head -10
        exit 1
    fi
}
deck() {
    cat <<DECK
* forgeclapp leeson, $1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/bench/wells.sp
.include $root/bench/leeson.sp
$2
.include $root/bench/leeson_$1.sp
.end
DECK
}

deck tank "" > "$SIGNOFF_DIR/leeson_tank.sp"
run tank
# each edge's code and tank resonance for the noise run
parameters=$(python3 "$root/bench/leeson.py" parameters "$SIGNOFF_DIR/leeson_tank.log")
deck noise "$parameters" > "$SIGNOFF_DIR/leeson_noise.sp"
run noise
python3 "$root/bench/leeson.py" figures "$SIGNOFF_DIR" "$SIGNOFF_TEMP"
