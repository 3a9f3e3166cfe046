# Bridge preamplifier: build, simulate and sign off

PYTHON ?= python3
BENCHES = transient startup loop closed noise trim
CROSSINGS = ff_hot_lv fs_hot fs_hot_rhigh ss_cold_hv ss_hot_hv sf_cold sf_hot fs_cold \
	tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_rc_high
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps all tables sizes netlists gds layout-png sim test signoff check crossings ref-sweep offset-temperature clean

all: tables netlists gds

# Python packages the scripts and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk; assert gdstk.__version__ == '1.0.3'" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q numpy pytest gdstk==1.0.3

tables: deps
	$(PYTHON) -m sizing.sweep

sizes: tables
	$(PYTHON) -m sizing.size

netlists: ip/preamp_trimdac.spice

ip/preamp_trimdac.spice: ip/gen_trimdac.py
	$(PYTHON) ip/gen_trimdac.py

# drawn core, built from its script before every sign-off
gds: deps
	$(PYTHON) layout/preamp_ota.py build/gds/preamp_ota.gds

layout-png: gds
	$(PYTHON_EXE) layout/render.py build/gds/preamp_ota.gds doc/preamp_ota_layout.png

# whole macro at the typical corner, one bench after another
sim: deps netlists
	@for bench in $(BENCHES); do \
		signoff sim signoff/preamp.toml $$bench --corner tt || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

# recorded runs outside CI
ref-sweep: netlists
	signoff sim signoff/preamp.toml transient --corner tt --at ref_ohm=0,1,2,5

# every crossing, one bench at a time (doc/crossings.md)
crossings: netlists gds
	@for corner in $(CROSSINGS); do \
		for bench in loop noise closed transient startup; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

offset-temperature: netlists
	signoff sim signoff/preamp.toml trim --corner tt --samples 0

clean:
	rm -rf build
