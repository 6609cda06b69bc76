# Pixel-select sequencer through the stock OpenROAD flow, into build/flow

.PHONY: flow
flow:
	$(PYTHON) flow/run.py
