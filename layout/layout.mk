LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout
layout: build/tac_core.gds build/tac_ramp.gds build/tac_spad_fe.gds

build/tac_core.gds: layout/tac_core.py layout/draw.py
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/tac_core.py $@

build/tac_ramp.gds: layout/tac_ramp.py layout/draw.py
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/tac_ramp.py $@

build/tac_spad_fe.gds: layout/tac_spad_fe.py layout/draw.py
	@mkdir -p build
	$(LAYOUT_PYTHON) layout/tac_spad_fe.py $@

# the pictures are committed, so they are remade only when asked for
doc/tac_core_layout.png: build/tac_core.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py build/tac_core.gds $@

doc/tac_ramp_layout.png: build/tac_ramp.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py build/tac_ramp.gds $@

doc/tac_spad_fe_layout.png: build/tac_spad_fe.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py build/tac_spad_fe.gds $@
