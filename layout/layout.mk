# LAYOUT
# The kit's PCells run inside KLayout, so capture and export are KLayout scripts and the generator runs in the venv.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN := KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r

gds: build/gds/sbmixer.gds

build/layout/pcells.json: $(SIZING) layout/capture.py layout/variants.py tool/sizing.py
	@test -n "$(PDK_ROOT)" || { echo "gds: PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(KLAYOUT_TECH)" || { echo "gds: no KLayout folder at $(KLAYOUT_TECH)" >&2; exit 1; }
	mkdir -p build/layout
	$(KLAYOUT_RUN) layout/capture.py

build/layout/sbmixer.json: build/layout/pcells.json $(SIZING) layout/sbmixer.py layout/templates.py layout/variants.py tool/sizing.py .venv/installed
	$(PYTHON) layout/sbmixer.py --sizing $(SIZING) --pcells build/layout/pcells.json --out $@

build/gds/sbmixer.gds: build/layout/sbmixer.json layout/export.py
	mkdir -p build/gds
	$(KLAYOUT_RUN) layout/export.py
