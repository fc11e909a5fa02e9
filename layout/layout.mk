# LAYOUT
gds:
	@echo "layout flow not built yet" >&2; exit 1
