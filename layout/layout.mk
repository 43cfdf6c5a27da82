LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/tac_core.gds

build/tac_core.gds: layout/tac_core.py
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/tac_core.py $@

# the picture is committed, so it is remade only when asked for
doc/tac_core_layout.png: build/tac_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py build/tac_core.gds $@
