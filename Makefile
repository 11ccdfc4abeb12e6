# forgeclapp build and checks
SIGNOFF ?= signoff
CONFIG := signoff/forgeclapp.toml

.PHONY: all cosim sim test clean

all: cosim

include rtl/cosim.mk

sim: all
	$(SIGNOFF) sim $(CONFIG) top --corner tt

test: all
	$(SIGNOFF) run $(CONFIG)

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
		bench/cal_late.sp > build/cal_late/cal_late.sp
	cd build/cal_late && PDK=ihp-sg13g2 $(NGSPICE) -b cal_late.sp > run.log 2>&1 || (tail -20 run.log; false)
	for figure in $(CAL_LATE_FIGURES); do \
		grep -E "^$$figure = -?[0-9]" build/cal_late/run.log || { echo "cal-late: no $$figure"; exit 1; }; \
	done

# bias_ok's current margin over mismatch, run by hand: fixed-seed samples of the bias
# bench at each corner, one ngspice thread a run. Mean over sigma must be at least 5;
# the sigma/mean computed here must agree with signoff's own for the bias_ok_margin row.
BIAS_SAMPLES ?= 200
BIAS_JOBS ?= 2
BIAS_CORNERS := tt slow_cold fast_hot

.PHONY: bias-mismatch
bias-mismatch:
	rm -rf build/bias_mismatch
	mkdir -p build/bias_mismatch
	for corner in $(BIAS_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) bias --corner $$corner --samples $(BIAS_SAMPLES) -j $(BIAS_JOBS) \
			--out build/bias_mismatch/$$corner > build/bias_mismatch/$$corner.log 2>&1 \
			|| { tail -5 build/bias_mismatch/$$corner.log; echo "bias-mismatch: $$corner failed"; exit 1; }; \
	done
	for corner in $(BIAS_CORNERS); do \
		reported=$$(awk -F, '$$1 == "bias_ok_margin" { print $$(NF - 2) }' build/bias_mismatch/$$corner/spec/values.csv); \
		cat build/bias_mismatch/$$corner/spec/bias/$${corner}_sample_*/run.log \
		| awk -v corner=$$corner -v samples=$(BIAS_SAMPLES) -v reported="$$reported" \
			'$$1 == "margin_ua" && $$2 == "=" { n++; sum += $$3; squares += $$3 * $$3 } \
			END { \
				if (n != samples) { printf "bias-mismatch: %s: %d of %d samples printed a margin\n", corner, n, samples; exit 1 } \
				mean = sum / n; sigma = sqrt((squares - n * mean * mean) / (n - 1)); \
				if (reported == "" || (sigma / mean) / reported < 0.99 || (sigma / mean) / reported > 1.01) \
					{ printf "bias-mismatch: %s: sigma/mean %.4f against signoff %s\n", corner, sigma / mean, reported; exit 1 } \
				printf "%s: %d samples, margin mean %.4f uA, sigma %.4f uA, mean/sigma %.2f\n", corner, n, mean, sigma, mean / sigma; \
				if (mean / sigma < 5) { print "bias-mismatch: mean/sigma below 5"; exit 1 } }' \
		|| exit 1; \
	done
