PYTHON := .venv/bin/python
SIZING := build/sizing.json

.PHONY: all venv tables passives gmid-plot sizing netlist gds rules views views-update test clean operating-point mc

all: venv tables passives sizing netlist gds views

# VIRTUAL ENVIRONMENT
venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

# GM/ID TABLES
tables: build/gmid/built

build/gmid/built: tool/gmid.py tool/gmid.spice.j2 .venv/installed
	$(PYTHON) -m tool tables --out build/gmid
	touch $@

# The plot in doc/ is committed. This target remakes it from the tables.
gmid-plot: tables
	$(PYTHON) -m tool plot-gmid --tables build/gmid --out doc/gmid.png

# PASSIVES
passives: build/passives/built

build/passives/built: tool/passives.py tool/passives.spice.j2 tool/gmid.py .venv/installed
	$(PYTHON) -m tool passives --out build/passives
	touch $@

# SIZING
# The sizer writes the sizing only when a design meets every target, so a failed search stops the build here.
sizing: $(SIZING)

$(SIZING): tool/sizer.py tool/targets.toml tool/predict.py tool/mixer.py signoff/sbmixer.limits.toml \
		build/gmid/built build/passives/built
	$(PYTHON) -m tool size --out $@ --candidates build/sizer/candidates.csv

# NETLISTS
netlist: build/cells/sbmixer.spice build/cells/copies.spice

build/cells/sbmixer.spice build/cells/copies.spice &: $(SIZING) cells/sbmixer.spice.j2 cells/copies.spice.j2 tool/netlist.py .venv/installed
	$(PYTHON) -m tool.netlist --sizing $(SIZING) --out build/cells

include layout/layout.mk
include views/views.mk

# TESTS AND SIGN-OFF
# pytest spreads the test files over the cores, one worker each, and keeps a file's tests on one worker so that its
# module fixtures are made once.
TEST_CORES := $(shell nproc)
TIME := /usr/bin/time

test: all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(TIME) -f "time: pytest, %e s wall, %U s user, %S s system" \
	  $(PYTHON) -m pytest -q -n $(TEST_CORES) --dist loadscope tests
	PATH=$(CURDIR)/.venv/bin:$$PATH $(TIME) -f "time: signoff, %e s wall, %U s user, %S s system" \
	  signoff run signoff/sbmixer.toml; status=$$?; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# MONTE CARLO OF THE TRIM AND THE GAIN
# The offset bench on MC_SAMPLES mismatch samples at tt on the extracted block, then the conversion bench on the
# first MC_GAIN_SAMPLES of the same seeds, then our check of every offset sample against the binding rows and the
# least gain. MC_VIEW=--schematic runs the schematic instead.
MC_SAMPLES := 300
MC_GAIN_SAMPLES := 40
MC_CORES := $(shell nproc)
MC_VIEW :=
MC_OUT := build/mc

mc: netlist gds
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/sbmixer.toml offset $(MC_VIEW) --corner tt \
	  --samples $(MC_SAMPLES) -j $(MC_CORES) --out $(MC_OUT)/offset; offset=$$?; \
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/sbmixer.toml conversion $(MC_VIEW) --corner tt \
	  --samples $(MC_GAIN_SAMPLES) -j $(MC_CORES) --out $(MC_OUT)/conversion; conversion=$$?; \
	$(PYTHON) -m tool mc-check $(MC_OUT)/offset --samples $(MC_SAMPLES) \
	  --gain $(MC_OUT)/conversion --gain-samples $(MC_GAIN_SAMPLES) || exit 1; \
	[ $$offset -eq 0 ] && [ $$conversion -eq 0 ]

# SCHEMATIC OPERATING POINTS
# Prints the schematic operating points of the built block at each corner.
operating-point: netlist
	for corner in tt slow_hot fast_cold slow_cold; do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim signoff/crossing.toml operating_point operating_point_lo --schematic --corner $$corner || exit 1; \
	done
