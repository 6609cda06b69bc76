# Drawn strip: the layout script, its DRC and LVS through signoff, the extraction and the picture

# the klayout module and the kit's PCells load in this Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

STRIP_CONFIG  := signoff/strip.toml
STRIP_GDS     := build/layout/strip.gds
STRIP_PICTURE := doc/strip_layout.png

.PHONY: layout layout-gds pex layout-picture

# The script is quick, so it runs every time rather than tracking the cells it reads.
layout-gds:
	$(KLAYOUT_PYTHON) layout/strip.py $(STRIP_GDS)

layout: layout-gds
	$(SIGNOFF) run $(STRIP_CONFIG) --only drc,lvs

pex: layout
	$(SIGNOFF) extract $(STRIP_CONFIG) strip

layout-picture: layout
	$(KLAYOUT_PYTHON) layout/render.py $(STRIP_GDS) $(STRIP_PICTURE)
