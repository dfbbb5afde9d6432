# arbtunedlna build

PYTHON ?= python3
SHELL := /bin/bash

# commit of the tree that runs a record, marked when the tree has changes
TREE = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo +changes)

.PHONY: all cosim gmid test flow layout layout-png datasheet-plots signoff crossings upstep mismatch linearity package offsets clean FORCE

all: cosim layout

# calibration logic for d_cosim
# The model is built by Verilator and wrapped by the project's own shim,
# because the shim that vlnggen compiles frees the model's context early and
# loses an output event when ngspice rejects a timestep.
NGSPICE_SHIM_INCLUDE ?= /usr/local/share/ngspice/scripts/src
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT)/include
COSIM_OBJ := build/cal_cosim_obj

cosim: build/cal_cosim.so

build/cal_cosim.so: rtl/cal_fsm.sv rtl/cal_cosim.v cosim/cal_shim.cpp
	rm -rf $(COSIM_OBJ) build/cal_cosim.so
	mkdir -p $(COSIM_OBJ)
	verilator --cc --build -j 2 -Wno-fatal --CFLAGS -fpic --Mdir $(COSIM_OBJ) --prefix Vcal_cosim --top-module cal_cosim rtl/cal_fsm.sv rtl/cal_cosim.v
	g++ -O2 -fpic -c cosim/cal_shim.cpp -I$(COSIM_OBJ) -I$(VERILATOR_INCLUDE) -I$(VERILATOR_INCLUDE)/vltstd -I$(NGSPICE_SHIM_INCLUDE) -o $(COSIM_OBJ)/cal_shim.o
	g++ --shared $(COSIM_OBJ)/cal_shim.o $(COSIM_OBJ)/Vcal_cosim__ALL.a $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o -pthread -o build/cal_cosim.so
	test -f build/cal_cosim.so

# gm/ID tables and their plot (committed, regenerated here)
gmid:
	$(PYTHON) tools/gmid.py sweep
	$(PYTHON) tools/gmid.py plot

# core layout (GDS is built, never committed)
layout: build/lna_core.gds

build/lna_core.gds: layout/lna_core.py
	$(PYTHON) layout/lna_core.py build/lna_core.gds

# layout plot (committed, regenerated here)
layout-png: build/lna_core.gds
	$(PYTHON) tools/layout_png.py build/lna_core.gds doc/lna_core_layout.png

# datasheet plots (committed, regenerated here from sign-off runs)
# Each run is recorded beside its folder with its command, corner and the
# commit of the tree that ran it, because the plots print that in their footers.
DATASHEET := build/datasheet
DATASHEET_JOBS ?= 2
DATASHEET_RUNS := sparam_tt lowgain_tt noise_tt noise_ss_hot noise_ss_cold noise_ff_cold cal_tt model_tt intermod_tt
bench_of = $(firstword $(subst _, ,$(1)))
corner_of = $(patsubst $(call bench_of,$(1))_%,%,$(1))

datasheet-plots: cosim layout
	$(MAKE) -j $(DATASHEET_JOBS) $(DATASHEET_RUNS:%=$(DATASHEET)/%.run)
	$(PYTHON) tools/datasheet_plots.py $(DATASHEET) doc/plots

$(DATASHEET)/%.run: FORCE
	mkdir -p $(DATASHEET)
	rm -f $@
	command="signoff sim signoff/arbtunedlna.toml $(call bench_of,$*) --corner $(call corner_of,$*)$(if $(filter cal,$(call bench_of,$*)), --samples 0) --out $(DATASHEET)/$*"; \
	tree="$(TREE)"; \
	echo "$$command"; \
	$$command > $(DATASHEET)/$*.log 2>&1; status=$$?; \
	printf 'command = %s\ncorner = %s\ncommit = %s\nexit = %s\n' "$$command" "$(call corner_of,$*)" "$$tree" "$$status" > $@; \
	tail -n 3 $(DATASHEET)/$*.log

FORCE:

# calibration logic through the stock flow
flow:
	$(PYTHON) benches/flow.py

# records outside CI, logs under build/verify
CROSSING_CORNERS := ss_cold_rclow,ss_hot_rclow,ss_hot_high,ss_cold_high,ff_hot_low,ff_cold_rchigh
CROSSING_BENCHES := sparam lowgain noise supply startup power oppoint threshold det_idle
VERIFY := build/verify

crossings: cosim
	mkdir -p $(VERIFY)
	-set -o pipefail; signoff sim verify/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 --out $(VERIFY)/crossings 2>&1 | tee $(VERIFY)/crossings.log
	set -o pipefail; signoff sim verify/crossings.toml cal --corner ff_cold_tone35 --samples 0 --out $(VERIFY)/tone35 2>&1 | tee $(VERIFY)/tone35.log

UPSTEP_CORNERS := tt,ss_hot,ss_cold,ff_cold

upstep: cosim layout
	mkdir -p $(VERIFY)
	set -o pipefail; command="signoff sim verify/upstep.toml upstep --corner $(UPSTEP_CORNERS) -j 2 --out $(VERIFY)/upstep"; \
	echo "$$command (commit $(TREE))" | tee $(VERIFY)/upstep.log; \
	$$command 2>&1 | tee -a $(VERIFY)/upstep.log
	set -o pipefail; $(PYTHON) tools/upstep_table.py $(VERIFY)/upstep $(UPSTEP_CORNERS) 2>&1 | tee $(VERIFY)/upstep_worst.log

mismatch: cosim
	mkdir -p $(VERIFY)
	set -o pipefail; signoff sim signoff/arbtunedlna.toml cal --corner ss_cold --samples 30 -j 5 --out $(VERIFY)/mismatch 2>&1 | tee $(VERIFY)/mismatch.log

# model linearity and calibration over wide tank offsets, two corners at a time
linearity: layout
	mkdir -p $(VERIFY)/linearity
	set -o pipefail; $(PYTHON) tools/linearity.py --out $(VERIFY)/linearity 2>&1 | tee $(VERIFY)/linearity/run.log

# package ground from 0 to 1 nH, load on the IP's VSS or on the board
package: layout
	mkdir -p $(VERIFY)/package
	set -o pipefail; echo "tools/package.py (commit $(TREE))" | tee $(VERIFY)/package/run.log; \
	$(PYTHON) tools/package.py --out $(VERIFY)/package 2>&1 | tee -a $(VERIFY)/package/run.log

# best code over load coil offsets of -10 to +10%, every corner
offsets: layout
	mkdir -p $(VERIFY)/offsets
	set -o pipefail; $(PYTHON) tools/offsets.py --out $(VERIFY)/offsets 2>&1 | tee $(VERIFY)/offsets/run.log

test: cosim
	$(PYTHON) -m pytest -v tests

signoff: cosim
	signoff run signoff/arbtunedlna.toml

clean:
	rm -rf build
