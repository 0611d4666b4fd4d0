# Touvane build and checks

PYTHON ?= python3
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

# crossings and corner sines, outside CI
CROSSINGS := ff_hot_low ss_bcs ff_wcs sf_hot sf_cold fs_hot fs_cold
CROSSING_BENCHES := duty memory resolve front_end offset
CROSSING_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b).$(c).txt))
SINE_RUNS := build/sines/agree.ss_hot.txt build/sines/agree.ss_cold.txt build/sines/agree.ff_cold.txt \
	build/sines/low.tt.txt

.PHONY: all rtl model banks layout extracted test pytest signoff convert convert-transistors logic flow datasheet \
	crossings sine-corners clean

all: rtl

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv rtl/encoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s encoder_cosim $^

# the converter model and the encoder's logic bench, Verilator binaries
VERILATE := verilator --binary -Wall -Wno-DECLFILENAME -CFLAGS -O2 -j 2
MODEL_PACKAGE := model/touvane_model_pkg.sv
# The bench links the model's copy of the Verilator runtime, which halves its build.
MODEL_RUNTIME := $(addprefix $(CURDIR)/build/model/touvane_model.obj/,verilated.o verilated_threads.o verilated_timing.o)

model: build/model/touvane_model build/model/logic_bench

build/model/touvane_model: $(MODEL_PACKAGE) model/touvane_model.sv rtl/encoder.sv
	mkdir -p build/model
	$(VERILATE) --top-module touvane_model --Mdir build/model/touvane_model.obj -o ../touvane_model $^

build/model/logic_bench: $(MODEL_PACKAGE) model/logic_bench.sv rtl/encoder.sv build/model/touvane_model
	$(VERILATE) --top-module logic_bench --Mdir build/model/logic_bench.obj -o ../logic_bench \
		-MAKEFLAGS VK_GLOBAL_OBJS= -LDFLAGS "$(MODEL_RUNTIME)" $(filter %.sv,$^)

banks:
	$(PYTHON) scripts/make_banks.py
	git diff --exit-code cells/slice_bank.spice

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn slice, from its script; IHP's PCells load from KLAYOUT_PATH
layout:
	mkdir -p build/layout doc
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_slice.py

# Magic's extraction of the slice with its fingers merged, which the converter's benches simulate
extracted: layout
	signoff extract signoff/slice.toml slice
	$(PYTHON) scripts/merge_fingers.py build/extracted/slice.spice build/layout/slice.spice

# every configuration, whole and side by side; the last line of each log is its verdict
# The slice's and the trim crossings' configurations are light, so each takes two cores beside
# the converter's.
signoff: rtl extracted model
	mkdir -p build
	status=0; \
	for config in $(RUNS); do \
		name=$$(basename $$config .toml); jobs=$(JOBS); \
		case $$name in slice|trim_crossings) jobs=2;; esac; \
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

# a tone near 241 MHz at typical on the model, calibrated by short transistor runs of the blocks
convert: rtl extracted model
	signoff sim signoff/touvane.toml model --corner tt --samples 0 --out build/convert
	@cat build/convert/spec/model/tt/codes.txt

# the whole converter in transistors on a coherent tone at typical, codes and SNDR
convert-transistors: rtl extracted model
	signoff sim signoff/touvane.toml agree --corner tt --out build/convert-transistors
	@cat build/convert-transistors/spec/agree/tt/codes.txt

# the encoder's logic bench and its pass through the stock flow, as signoff runs them
logic: rtl model
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m touvane.logic

flow:
	$(PYTHON) -m touvane.flow

# datasheet plots and row table from a finished signoff run, RUN=build/signoff/touvane by default,
# named in the table by RUN_NAME
RUN ?= build/signoff/touvane
RUN_NAME ?= $(RUN)
datasheet:
	$(PYTHON) scripts/plot_datasheet.py $(RUN) doc/plots --run-name "$(RUN_NAME)"

# each block's shortest bench at the crossings, one run a bench and crossing
crossings: rtl extracted $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do head -n 1 $$run; grep '^row' $$run; done

build/crossings/%.txt: | rtl extracted
	mkdir -p build/crossings
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	samples=; [ $$bench = offset ] && samples="--samples 5"; \
	signoff sim signoff/crossings/touvane.toml $$bench --corner $$corner $$samples \
		--out build/crossings/$* > $@.tmp 2>&1; status=$$?; mv $@.tmp $@; exit $$status

# the transistor sine near Nyquist at the three other corners, and an 11.7 MHz tone at tt
sine-corners: rtl extracted model $(SINE_RUNS)
	@for run in $(SINE_RUNS); do head -n 1 $$run; done

build/sines/agree.%.txt: | rtl extracted model
	mkdir -p build/sines
	signoff sim signoff/touvane.toml agree --corner $* --out build/sines/agree.$* > $@.tmp 2>&1; \
	status=$$?; cat build/sines/agree.$*/spec/agree/$*/codes.txt >> $@.tmp; mv $@.tmp $@; exit $$status

build/sines/low.%.txt: | rtl extracted model
	mkdir -p build/sines
	TOUVANE_SIGNAL_BIN=3 signoff sim signoff/touvane.toml agree --corner $* --out build/sines/low.$* \
		> $@.tmp 2>&1; status=$$?; cat build/sines/low.$*/spec/agree/$*/codes.txt >> $@.tmp; mv $@.tmp $@; exit $$status

clean:
	rm -rf build
