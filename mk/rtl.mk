# Pixel-select sequencer: Icarus build for d_cosim and the synthesis check

IVERILOG ?= iverilog
YOSYS    ?= yosys

RTL_DIR       ?= rtl
RTL_BUILD_DIR ?= build/rtl

SCAN_SOURCES := $(RTL_DIR)/scan_sequencer.sv $(RTL_DIR)/scan_cosim.sv
SCAN_COSIM   := $(RTL_BUILD_DIR)/scan_cosim.vvp
SCAN_SYNTH_LOG := $(RTL_BUILD_DIR)/scan_sequencer.yosys.log

# ngspice loads the .vvp through ivlng, which finds ivlng.vpi and libvvp in its own library folder.
.PHONY: rtl rtl-check
rtl: $(SCAN_COSIM)

$(SCAN_COSIM): $(SCAN_SOURCES) mk/rtl.mk | $(RTL_BUILD_DIR)
	$(IVERILOG) -g2012 -Wall -s scan_cosim -o $@ $(SCAN_SOURCES)

$(RTL_BUILD_DIR):
	mkdir -p $@

# Latches fail the select, and a combinational loop from an incomplete always_comb fails check -assert.
rtl-check: | $(RTL_BUILD_DIR)
	$(YOSYS) -l $(SCAN_SYNTH_LOG) -q -p 'read_slang $(RTL_DIR)/scan_sequencer.sv; synth -top scan_sequencer; check -assert; select -assert-none t:$$dlatch* t:$$adlatch* t:$$dlatchsr t:$$_DLATCH* t:$$_SR_*'
