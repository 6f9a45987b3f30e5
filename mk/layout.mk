# mk/layout.mk - stage1_core's layout: the klayout.db script and a plot of its GDS.
# Included by the top Makefile; paths are relative to the project root.
#
#   make layout      build/gds/stage1_core.gds, drawn by layout/stage1_core.py ($PYTHON_EXE has
#                    the klayout module); signoff/stage1_core.toml judges it
#   make layout-png  doc/img/stage1_core_layout.png, plotted from that GDS (not in CI)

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
