PYTHON := .venv/bin/python
SIZING := build/sizing.json

.PHONY: all venv sizing netlist gds test clean operating-point

all: venv sizing netlist gds

# VIRTUAL ENVIRONMENT
venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

# SIZING
# The sizer is not built yet, so the hand-written sizing stands in for its output.
sizing: $(SIZING)

$(SIZING): tool/hand_sizing.json
	mkdir -p build
	cp $< $@

# NETLISTS
netlist: build/cells/sbmixer.spice

build/cells/sbmixer.spice: $(SIZING) cells/sbmixer.spice.j2 tool/netlist.py .venv/installed
	$(PYTHON) -m tool.netlist --sizing $(SIZING) --out build/cells

include layout/layout.mk

# TESTS AND SIGN-OFF
test: all
	PATH=$(CURDIR)/.venv/bin:$$PATH $(PYTHON) -m pytest -q tests
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run signoff/sbmixer.toml; status=$$?; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# SCHEMATIC OPERATING POINTS
# Prints the operating points that the hand sizing note quotes, one ngspice run per corner.
OPERATING_CORNERS := tt:mos_tt:res_typ:cap_typ:27 slow_hot:mos_ss:res_bcs:cap_wcs:85 fast_cold:mos_ff:res_wcs:cap_bcs:-20 ss_cold:mos_ss:res_bcs:cap_wcs:-20

operating-point: netlist
	mkdir -p build/operating_point
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/operating_point/
	@for entry in $(OPERATING_CORNERS); do \
	  set -- $$(echo $$entry | tr : ' '); \
	  { echo "* $$1"; echo ".lib cornerMOSlv.lib $$2"; echo ".lib cornerRES.lib $$3"; echo ".lib cornerCAP.lib $$4"; \
	    echo ".temp $$5"; echo ".include $(CURDIR)/build/cells/sbmixer.spice"; sed 1d benches/operating_point.sp; } > build/operating_point/$$1.sp; \
	  (cd build/operating_point && PDK=ihp-sg13g2 ngspice -b $$1.sp > $$1.txt 2>&1) || exit 1; \
	  echo "== $$1"; grep -E '^[a-z0-9_]+ += ' build/operating_point/$$1.txt; \
	done
