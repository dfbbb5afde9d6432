# arbtunedlna build

PYTHON ?= python3

.PHONY: all cosim gmid test flow signoff clean

all: cosim

# calibration logic for d_cosim
# vlnggen exits 0 even when Verilator fails, so the library is removed first
# and its presence checked after.
cosim: build/cal_cosim.so

build/cal_cosim.so: rtl/cal_fsm.sv rtl/cal_cosim.v
	mkdir -p build
	cd build && rm -f cal_cosim.so && ngspice vlnggen -- --top-module cal_cosim ../rtl/cal_fsm.sv ../rtl/cal_cosim.v
	test -f build/cal_cosim.so

# gm/ID tables and their plot (committed, regenerated here)
gmid:
	$(PYTHON) tools/gmid.py sweep
	$(PYTHON) tools/gmid.py plot

# calibration logic through the stock flow
flow:
	$(PYTHON) benches/flow.py

test: cosim
	$(PYTHON) -m pytest -v tests

signoff: cosim
	signoff run signoff/arbtunedlna.toml

clean:
	rm -rf build
