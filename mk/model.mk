# Verilog-A pixel, compiled for ngspice

OPENVAF ?= openvaf

MODEL_SOURCE := model/rosedge_pixel.va
MODEL_OSDI   := build/model/rosedge_pixel.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_SOURCE) mk/model.mk
	mkdir -p $(dir $@)
	$(OPENVAF) $(MODEL_SOURCE) -o $@

# Plots need matplotlib, which lives in a virtual environment under build/.
PLOT_ENV    := build/venv
PLOT_PYTHON := $(PLOT_ENV)/bin/python

$(PLOT_PYTHON):
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install -q --disable-pip-version-check matplotlib numpy

# The model row's parameters come from the model bench at tt, so the record needs the drawn strip too.
.PHONY: spacetime
spacetime: model layout-gds $(PLOT_PYTHON)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/spacetime/fit
	$(PLOT_PYTHON) -m model.spacetime build/spacetime/fit/spec/model/tt/command.log doc/spacetime.png doc/spacetime.txt
