# forgeclapp build and checks
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/forgeclapp.toml
CONFIGS := signoff/core.toml $(CONFIG)

.PHONY: all cosim layout sim test clean

all: cosim layout

include rtl/cosim.mk

# drawn core, GDS in build/gds
layout:
	$(PYTHON_EXE) layout/draw.py

sim: all
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# every configuration runs, and a failed one fails the target at the end
test: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# Late reference at power-up, run by hand: not a sign-off bench. The deck's copy
# takes absolute includes and a cal_logic.sp with $ROOT filled in.
CAL_LATE_FIGURES := bias_ok_ns done_ns done_after_bias_ns cycles final_code swing_vppd early_done vbn_at_done_mv vbn_final_mv

.PHONY: cal-late
cal-late: cosim
	rm -rf build/cal_late
	mkdir -p build/cal_late
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cal_late/.spiceinit
	echo 'set num_threads=1' >> build/cal_late/.spiceinit
	sed 's|\$$ROOT|$(CURDIR)|g' design/cal_logic.sp > build/cal_late/cal_logic.sp
	sed -e 's|\.\./design/cal_logic\.sp|cal_logic.sp|' -e 's|\.\./design/|$(CURDIR)/design/|' \
		-e 's|^\.include cal_circuit\.sp|.include $(CURDIR)/bench/cal_circuit.sp|' \
		bench/cal_late.sp > build/cal_late/cal_late.sp
	cd build/cal_late && PDK=ihp-sg13g2 $(NGSPICE) -b cal_late.sp > run.log 2>&1 || (tail -20 run.log; false)
	for figure in $(CAL_LATE_FIGURES); do \
		grep -E "^$$figure = -?[0-9]" build/cal_late/run.log || { echo "cal-late: no $$figure"; exit 1; }; \
	done
