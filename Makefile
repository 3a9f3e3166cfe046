# Bridge preamplifier: build, simulate and sign off

PYTHON ?= python3
# KLayout's Python module renders the layout pictures
KLAYOUT_VERSION = 0.30.12
BENCHES = transient mode_change startup loop closed noise trim
CROSSINGS = ff_hot_lv fs_hot fs_hot_rhigh ss_cold_hv ss_hot_hv sf_cold sf_hot fs_cold \
	tt_rc_high tt_rc_low ss_cold_rc_low ff_hot_rc_high
CURVES = curve_noise curve_loop curve_closed curve_trim curve_startup curve_step curve_psrr
MATPLOTLIB = 3.11.2
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: deps plot-deps render-deps all tables sizes netlists gds wiring lef layout-png sim test signoff check crossings ref-sweep \
	offset-temperature ota-rc plots curves-corners model-records clean

all: tables netlists gds lef

# Python packages the scripts and tests import
deps:
	@$(PYTHON) -c "import numpy, pytest, gdstk; assert gdstk.__version__ == '1.0.3'" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q numpy pytest gdstk==1.0.3

plot-deps:
	@$(PYTHON) -c "import matplotlib; assert matplotlib.__version__ == '$(MATPLOTLIB)'" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q matplotlib==$(MATPLOTLIB)

render-deps:
	@$(PYTHON) -c "import klayout.lay" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q klayout==$(KLAYOUT_VERSION)

tables: deps
	$(PYTHON) -m sizing.sweep

sizes: tables
	$(PYTHON) -m sizing.size

netlists: ip/preamp_trimdac.spice

ip/preamp_trimdac.spice: ip/gen_trimdac.py
	$(PYTHON) ip/gen_trimdac.py

# drawn cells, each built from its own script before every sign-off
SCRIPTS = $(filter-out primitives render taps lef_check,$(basename $(notdir $(wildcard layout/*.py))))
# the top level reads its leaves' GDS, so it comes last
LAYOUTS = $(filter-out preamp,$(SCRIPTS)) $(filter preamp,$(SCRIPTS))

gds: deps
	@for cell in $(LAYOUTS); do \
		$(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

# the wiring between the blocks, from the extractions of the top level and its blocks
wiring: gds
	signoff extract signoff/preamp_macro.toml preamp preamp_bias preamp_ota preamp_trimdac preamp_divider
	$(PYTHON) benches/wiring.py

# the macro's abstract, written by Magic from the assembled GDS
lef: gds
	@mkdir -p build/lef
	cd build/lef && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		< ../../layout/lef.tcl > magic.log 2>&1
	@test -s build/lef/preamp.lef || { echo "Magic wrote no LEF, see build/lef/magic.log"; exit 1; }

layout-png: gds render-deps
	$(PYTHON) layout/render.py build/gds/preamp_ota.gds doc/preamp_ota_layout.png
	$(PYTHON) layout/render.py build/gds/preamp.gds doc/preamp_layout.png

# whole macro at the typical corner, one bench after another
sim: deps netlists gds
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
ref-sweep: netlists gds
	signoff sim signoff/preamp.toml transient --corner tt --at ref_ohm=0,1,2,5

# the amplifier alone with wire resistance extracted too (doc/records/preamp-ota-rc.md)
ota-rc: gds
	@mkdir -p build/rc
	awk '{print} /^layout = /{print "\n[[cell]]\nname = \"preamp_ota\"\nparasitics = \"rc\""}' \
		signoff/preamp_ota.toml | sed '/^\[\[fault\]\]/,$$d' > build/rc/preamp_ota_rc.toml
	signoff run build/rc/preamp_ota_rc.toml -j 2 --out build/work/ota_rc

# every crossing, one bench at a time (doc/crossings.md)
crossings: netlists gds
	@for corner in $(CROSSINGS); do \
		for bench in loop noise closed transient startup startup_zero mode_change; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$corner/$$bench || exit 1; \
		done; \
	done

offset-temperature: netlists gds
	signoff sim signoff/preamp.toml trim --corner tt --samples 0

# datasheet curves at tt, drawn into doc/plots
plots: netlists gds plot-deps
	@for bench in $(CURVES); do \
		signoff sim benches/curves.toml $$bench --corner tt -j 1 --out build/curves/$$bench || exit 1; \
	done
	$(PYTHON) doc/plots/plot.py

# settling and supply rejection at every corner of the sign-off configuration
curves-corners: netlists gds
	@corners=$$($(PYTHON) -m benches.corners signoff/preamp.toml) || exit 1; \
	for corner in $$corners; do \
		for bench in curve_step curve_psrr; do \
			signoff sim benches/curves.toml $$bench --corner $$corner -j 1 \
				--out build/curves/corners/$$corner/$$bench || exit 1; \
		done; \
	done
	$(PYTHON) -m benches.settling_psrr signoff/preamp.toml build/curves/corners doc/records/settling-psrr.md

# model records over the swing, the noise band and 1000 trim seeds, at every corner (doc/records)
model-records: netlists gds
	@corners=$$($(PYTHON) -m benches.corners signoff/preamp.toml) || exit 1; \
	mkdir -p build/records/model; \
	for corner in $$corners; do \
		signoff sim signoff/preamp.toml model --corner $$corner -j 1 --out build/records/model-runs/$$corner || exit 1; \
		cp build/records/model-runs/$$corner/spec/model/$$corner/model_parameters.json build/records/model/$$corner.json || exit 1; \
	done; \
	$(PYTHON) -m model.records build/records/model doc/records $$corners

clean:
	rm -rf build
