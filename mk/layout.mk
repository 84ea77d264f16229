# OTA core layout

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)

LAYOUT_DIR := build/layout
LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_IMAGE := doc/img/gs_core_layout.png

.PHONY: layout layout-image

layout: $(LAYOUT_DIR)/gs_core.gds

# Draw every device cell with the kit's generators
$(LAYOUT_DIR)/devices.stamp: layout/devices.tcl mk/layout.mk
	@rm -rf $(LAYOUT_DIR)/devices
	@mkdir -p $(LAYOUT_DIR)/devices
	@echo "magic layout/devices.tcl"
	@PDK_ROOT=$(PDK_ROOT) HOME=$${HOME:-/tmp} $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) layout/devices.tcl \
	  < /dev/null > $(LAYOUT_DIR)/devices.log 2>&1 || { tail -20 $(LAYOUT_DIR)/devices.log; exit 1; }
	@test -s $(LAYOUT_DIR)/devices/pair.gds || { tail -20 $(LAYOUT_DIR)/devices.log; exit 1; }
	@touch $@

# Place and wire the core
$(LAYOUT_DIR)/gs_core.gds: layout/gs_core.py $(LAYOUT_DIR)/devices.stamp
	$(LAYOUT_PYTHON) layout/gs_core.py

# Redraw the picture in the documents
layout-image: $(LAYOUT_DIR)/gs_core.gds layout/plot_layout.py
	$(LAYOUT_PYTHON) layout/plot_layout.py $(LAYOUT_DIR)/gs_core.gds $(LAYOUT_IMAGE)
