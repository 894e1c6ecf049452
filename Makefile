# ---------------------------------------------------------------------------
# Makefile   Dalia simulation, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/dalia.toml
CORNER  ?= tt
PYTHON  ?= python3

deps_ok := $(shell $(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null && echo yes)

.PHONY: deps sim test pytest signoff offset-tt charge ron clock ota vcm frame-time clean

# Python packages of the measurement scripts and tests
deps:
ifneq ($(deps_ok),yes)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
endif

# Whole amplifier at one corner: gain and offset in both ranges
sim: deps
	signoff sim $(CONFIG) amp --corner $(CORNER)

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Offset at typical with mismatch, both fall settings
offset-tt:
	signoff sim $(CONFIG) offset --corner tt --samples 20 --at fall=1,4

# ---------------------------------------------------------------------------
# Block runs, results recorded in doc/block_runs.rst
# ---------------------------------------------------------------------------

charge:
	scripts/ngspice_corner $(CORNER) benches/block/charge.sp

ron:
	scripts/ngspice_corner $(CORNER) benches/block/switch_ron.sp

clock:
	scripts/ngspice_corner $(CORNER) benches/block/clock_phases.sp

ota:
	scripts/ngspice_corner $(CORNER) benches/block/ota_gain.sp

vcm:
	scripts/ngspice_corner $(CORNER) benches/block/vcm_load.sp

# Ten frames of the top deck on one core, for the CPU budget
frame-time:
	@start=$$(date +%s.%N); signoff sim $(CONFIG) amp --corner tt > /dev/null; \
	end=$$(date +%s.%N); python3 -c "print(f'amp bench, 10 frames at tt: {$$end - $$start:.1f} s wall')"

clean:
	rm -rf build
