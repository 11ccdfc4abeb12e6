# cal_sar as a shared library for d_cosim
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_SOURCES := rtl/cal_sar.sv rtl/cal_sar_cosim.sv

cosim: build/cosim/cal_sar.so

# vlnggen names its library after a .v source. Ours are .sv, so it writes a
# bare .so, which is renamed. ngspice exits 0 even when the script stops, so
# the library's presence is the check.
build/cosim/cal_sar.so: $(COSIM_SOURCES) rtl/cosim.mk
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) $(VLNGGEN) -- --top-module cal_sar_cosim --x-initial 0 \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; false)
	mv build/cosim/.so $@
