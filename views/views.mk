# HAND-OVER VIEWS
# make views builds each view into build/views. The symbol and the LEF are committed in views/ as well, and the
# rebuilt check of the sign-off holds the committed copies to the built ones. make views-update copies them over.
views: build/views/sbmixer.sym build/views/sbmixer.lef build/views/sbmixer.osdi

build/views/sbmixer.sym: views/symbol.py views/ports.py signoff/sbmixer.toml .venv/installed
	mkdir -p build/views
	$(PYTHON) views/symbol.py signoff/sbmixer.toml --out $@

build/views/sbmixer.lef: views/lef.py views/ports.py build/gds/sbmixer.gds signoff/sbmixer.toml .venv/installed
	mkdir -p build/views
	$(PYTHON) views/lef.py build/gds/sbmixer.gds --out $@

build/views/sbmixer.osdi: views/sbmixer.va
	@command -v openvaf >/dev/null || { echo "views: openvaf is not on PATH" >&2; exit 1; }
	mkdir -p build/views
	openvaf views/sbmixer.va -o $@

views-update: build/views/sbmixer.sym build/views/sbmixer.lef
	cp build/views/sbmixer.sym build/views/sbmixer.lef views/
