# Touvane build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl banks test pytest signoff convert clean

all: rtl

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s encoder_cosim $^

banks:
	$(PYTHON) scripts/make_banks.py
	git diff --exit-code cells/preamp_bank.spice cells/comparator_bank.spice

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff: rtl
	status=0; for config in $(RUNS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

test: rtl banks pytest signoff

# the whole converter on a coherent tone at typical, codes and SNDR
convert: rtl
	signoff sim signoff/touvane.toml agree --corner tt
	@cat build/signoff/touvane.sim.agree/spec/agree/tt/codes.txt

clean:
	rm -rf build
