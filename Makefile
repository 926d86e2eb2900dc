# anavarlc build and test

PYTHON ?= python3

# Magic, which draws the layout and which signoff runs to extract it, crashes at start-up when
# HOME is unset, so it then gets the build folder
export HOME ?= $(CURDIR)/build

CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cosim layout layout-png model main flow test pytest signoff cv converge crossings tester-demo loop-margin phase-noise-edges clean

all: cosim layout model

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Counter for d_cosim
cosim: build/cosim/counter.vvp

build/cosim/counter.vvp: rtl/counter.sv
	sh rtl/build_cosim.sh

# Tank core GDS from the Magic script, with EXTBlock added over the rppd bodies
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -f $@ build/layout/core_magic.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/core_magic.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/core_magic.gds $@

# Van der Pol tank model for ngspice
model: build/model/anavarlc_dco.osdi

build/model/anavarlc_dco.osdi: model/anavarlc_dco.va
	mkdir -p build/model
	openvaf $< -o $@

# Layout picture for the docs (not part of CI)
layout-png: build/layout/core.gds
	klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/img/core_layout.png

# Whole macro at typical and code 128: frequency, count and power
main: setup cosim layout
	signoff sim signoff/anavarlc.toml testmode --corner tt --at code=128

# Counter through the stock OpenROAD flow, timed at slow and fast (results in build/flow)
flow:
	$(PYTHON) flow/run.py

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, since the core's small one
# would otherwise wait for the macro's whole run; the logs are printed in turn at the end.
signoff: setup cosim layout model
	@mkdir -p build/logs; pids=""; \
	for config in $(CHECKS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CHECKS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

# Unit-cell C-V figures (not part of CI)
cv: setup
	signoff sim signoff/anavarlc.toml cv_unit --corner tt

# Frequency against the time step at typical, codes 0 and 255 (not part of CI)
converge: setup
	signoff sim signoff/dev/converge.toml converge --corner tt --at code=0,255 -j 2 \
	  --out build/signoff/converge

# Each block's shortest bench at the crossings of process, passives, supply and temperature, and
# the crossing rows of signoff/dev/crossings.toml (not part of CI; the figures are recorded in
# doc/notes/crossings.md and doc/notes/testpath-crossings.md)
CROSSINGS := ss_cold_low,ss_cold_high,ff_hot_low,ss_bcs,ff_wcs
TESTPATH_CROSSINGS := $(CROSSINGS),ss_hot_low,ss_bcs_hot,ss_bcs_60,slow_60,fast_40
crossings: setup layout cosim
	signoff sim signoff/dev/crossings.toml gm_bias encoder amp_setpoint cv_unit \
	  --corner $(CROSSINGS) -j 4 --out build/signoff/crossings
	signoff sim signoff/dev/crossings.toml testpath_sweep --corner $(TESTPATH_CROSSINGS) \
	  --samples 0 --at amp=0.25,0.31,0.55 -j 4 --out build/signoff/crossings-testpath
	signoff sim signoff/dev/crossings.toml core --corner ss_bcs --at first_code=0 \
	  --out build/signoff/crossings-core-low
	signoff sim signoff/dev/crossings.toml core --corner ff_wcs --at first_code=255 \
	  --out build/signoff/crossings-core-high
	signoff sim signoff/dev/crossings.toml testmode --corner ss_bcs --at code=0,255 -j 2 \
	  --out build/signoff/crossings-testmode

# The tester procedure on the van der Pol model at a few codes (not part of CI; the figures are
# recorded in doc/tester.md). PARAMS may name a model_params.json written by the model bench.
PARAMS ?= tests/cases/tester_demo_params.json
tester-demo: setup cosim model
	$(PYTHON) -m meas.tester_demo --params $(PARAMS)

# Amplitude loop margin from a small step at tt, slow and fast, codes 0 and 255 (not part of CI;
# the figures are recorded in doc/notes/amp-loop-margin.md)
loop-margin: setup layout
	signoff sim signoff/dev/loop.toml loop_margin --corner tt,slow,fast --at code=0,255 -j 2 \
	  --out build/signoff/loop-margin

# Phase-noise terms at the codes nearest the band edges, 5.15 and 5.85 GHz, at typical (not part
# of CI; the figures are recorded in doc/notes/phase-noise.md)
phase-noise-edges: setup layout model
	signoff sim signoff/anavarlc.toml model --corner tt --at f_target=5.15e9,5.85e9 -j 2 \
	  --out build/signoff/phase-noise-edges

clean:
	rm -rf build spec
