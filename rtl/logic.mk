# Calibration logic: self-checking bench, reset test and OpenROAD flow, each run
# by the same script that signoff runs as a command bench (no corners).
.PHONY: sar-bench sar-reset flow

# Verilator bench around the model of the oscillator, detector and comparators
sar-bench:
	SIGNOFF_DIR=$(CURDIR)/build/sar_bench rtl/bench/sar_bench.sh

# Icarus reset test
sar-reset:
	SIGNOFF_DIR=$(CURDIR)/build/sar_reset rtl/bench/sar_reset.sh

# stock flow at the slow and fast corners, routed; work folders in build/flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow rtl/flow/flow.sh
