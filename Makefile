# anavarlc build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CHECKS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cosim main test pytest signoff cv clean

all: cosim

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Counter for d_cosim
cosim: build/cosim/counter.vvp

build/cosim/counter.vvp: rtl/counter.sv
	sh rtl/build_cosim.sh

# Whole macro at typical and code 128: frequency, count and power
main: setup cosim
	signoff sim signoff/anavarlc.toml testmode --corner tt --at code=128

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim
	@status=0; for config in $(CHECKS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Unit-cell C-V figures (not part of CI)
cv: setup
	signoff sim signoff/anavarlc.toml cv_unit --corner tt

clean:
	rm -rf build spec
