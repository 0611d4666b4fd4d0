# Touvane build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

# crossings and corner sines, outside CI
CROSSINGS := ff_hot_low ss_bcs ff_wcs sf_hot sf_cold fs_hot fs_cold
CROSSING_BENCHES := duty memory decision front_end offset
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b).$(c).txt))
SINE_RUNS := build/sines/agree.ss_hot.txt build/sines/agree.ss_cold.txt build/sines/agree.ff_cold.txt \
	build/sines/low.tt.txt

.PHONY: all rtl banks layout test pytest signoff convert crossings sine-corners clean

all: rtl

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s encoder_cosim $^

banks:
	$(PYTHON) scripts/make_banks.py
	git diff --exit-code cells/slice_bank.spice

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn slice, from its script; IHP's PCells load from KLAYOUT_PATH
layout:
	mkdir -p build/layout doc
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_slice.py

# every configuration, whole and side by side; the last line of each log is its verdict
# The slice's configuration is light, so it takes two cores beside the converter's.
signoff: rtl layout
	mkdir -p build
	status=0; \
	for config in $(RUNS); do \
		name=$$(basename $$config .toml); jobs=$(JOBS); \
		[ $$name = slice ] && jobs=2; \
		( signoff run -j $$jobs $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & \
	done; \
	wait; \
	for config in $(RUNS); do \
		name=$$(basename $$config .toml); \
		cat build/$$name.signoff.log; \
		[ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; \
	exit $$status

test: rtl banks pytest signoff

# the whole converter on a coherent tone at typical, codes and SNDR
convert: rtl layout
	signoff sim signoff/touvane.toml agree --corner tt
	@cat build/signoff/touvane.sim.agree/spec/agree/tt/codes.txt

# each block's shortest bench at the crossings, one run a bench and crossing
crossings: rtl layout $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do head -n 1 $$run; grep '^row' $$run; done

build/crossings/%.txt: | rtl layout
	mkdir -p build/crossings
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	samples=; [ $$bench = offset ] && samples="--samples 5"; \
	signoff sim signoff/crossings/touvane.toml $$bench --corner $$corner $$samples \
		--out build/crossings/$* > $@.tmp 2>&1; status=$$?; mv $@.tmp $@; exit $$status

# the transistor sine near Nyquist at the three other corners, and an 11.7 MHz tone at tt
sine-corners: rtl layout $(SINE_RUNS)
	@for run in $(SINE_RUNS); do head -n 1 $$run; done

build/sines/agree.%.txt: | rtl layout
	mkdir -p build/sines
	signoff sim signoff/touvane.toml agree --corner $* --out build/sines/agree.$* > $@.tmp 2>&1; \
	status=$$?; cat build/sines/agree.$*/spec/agree/$*/codes.txt >> $@.tmp; mv $@.tmp $@; exit $$status

build/sines/low.%.txt: | rtl layout
	mkdir -p build/sines
	TOUVANE_SIGNAL_BIN=3 signoff sim signoff/touvane.toml agree --corner $* --out build/sines/low.$* \
		> $@.tmp 2>&1; status=$$?; cat build/sines/low.$*/spec/agree/$*/codes.txt >> $@.tmp; mv $@.tmp $@; exit $$status

clean:
	rm -rf build
