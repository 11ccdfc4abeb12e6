#!/bin/bash
# forgeclapp model: block .ac, .op and .noise runs at the corner, whole-circuit transients
# at the band edges, and the numpy and scipy model (model/) that turns them into the
# phase-noise estimate, the model's agreement with the transistors and the tracked swing.
# A command bench of signoff: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_TEMP, starts in the project's root, runs each ngspice deck in SIGNOFF_DIR one
# after the other, and exits non-zero when a run fails or a figure is missing.
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_TEMP:?}"
exec python3 -m model.bench
