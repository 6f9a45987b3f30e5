# stage1_core layout targets

PYTHON_EXE ?= python3
LAYOUT_GDS := build/gds/stage1_core.gds

.PHONY: layout layout-png
all: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/stage1_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/stage1_core.py $@

layout-png: $(LAYOUT_GDS) layout/plot_layout.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT_GDS) doc/img/stage1_core_layout.png
