LAYOUT_GDS := build/layout/korrmac_core.gds
PLOT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/korrmac_core.py | $(PYTHON_DEPS)
	$(PYTHON) layout/korrmac_core.py

# rewrites the committed picture, so CI never runs it
layout-png: $(LAYOUT_GDS)
	$(PLOT_PYTHON) layout/plot_core.py

# signoff/korrmac_core.toml reads the drawn core
signoff: layout
