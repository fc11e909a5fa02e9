# LAYOUT
# The kit's PCells run inside KLayout, so capture and export are KLayout scripts and the generator runs in the venv.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# Each KLayout script runs with a temporary folder of its own, since the kit's PCell library writes and deletes a file
# of a fixed name in the temporary folder on loading, and runs in parallel copies of the project would race on it.
klayout_script = mkdir -p build/tmp/$(1) && TMPDIR=build/tmp/$(1) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/$(1).py

gds: build/gds/sbmixer.gds

build/layout/pcells.json: $(SIZING) layout/capture.py layout/variants.py tool/sizing.py
	@test -n "$(PDK_ROOT)" || { echo "gds: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KLAYOUT_TECH)" || { echo "gds: no KLayout folder at $(KLAYOUT_TECH)" >&2; exit 1; }
	mkdir -p build/layout
	$(call klayout_script,capture)

build/layout/sbmixer.json: build/layout/pcells.json $(SIZING) layout/sbmixer.py layout/templates.py layout/variants.py tool/sizing.py .venv/installed
	$(PYTHON) layout/sbmixer.py --sizing $(SIZING) --pcells build/layout/pcells.json --out $@

build/gds/sbmixer.gds: build/layout/sbmixer.json layout/export.py
	mkdir -p build/gds
	$(call klayout_script,export)

# RULE CHECK
# Our own layout rule check, on the layout and on the netlist that signoff extracts from it, as the rules bench runs it.
rules: netlist gds
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff extract signoff/sbmixer.toml sbmixer
	$(PYTHON) layout/rules.py build/gds/sbmixer.gds --netlist build/extracted/sbmixer.spice --work build/rules
