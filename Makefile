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
