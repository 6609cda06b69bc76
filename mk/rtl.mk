# Pixel-select sequencer: Icarus build for d_cosim, its own bench and the synthesis check

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_DIR       ?= rtl
RTL_BUILD_DIR ?= build/rtl

SCAN_SOURCES := $(RTL_DIR)/scan_sequencer.sv $(RTL_DIR)/scan_cosim.sv
SCAN_COSIM   := $(RTL_BUILD_DIR)/scan_cosim.vvp
SCAN_SYNTH_LOG := $(RTL_BUILD_DIR)/scan_sequencer.yosys.log
SCAN_BENCH     := $(RTL_BUILD_DIR)/scan_sequencer_tb.vvp
SCAN_BENCH_LOG := $(RTL_BUILD_DIR)/scan_sequencer_tb.log

# ngspice loads the .vvp through ivlng, which finds ivlng.vpi and libvvp in its own library folder.
.PHONY: rtl rtl-check scan
rtl: $(SCAN_COSIM)

$(SCAN_COSIM): $(SCAN_SOURCES) mk/rtl.mk | $(RTL_BUILD_DIR)
	$(IVERILOG) -g2012 -Wall -s scan_cosim -o $@ $(SCAN_SOURCES)

$(RTL_BUILD_DIR):
	mkdir -p $@

# Latches fail the select, and a combinational loop from an incomplete always_comb fails check -assert.
rtl-check: | $(RTL_BUILD_DIR)
	$(YOSYS) -l $(SCAN_SYNTH_LOG) -q -p 'read_slang $(RTL_DIR)/scan_sequencer.sv; synth -top scan_sequencer; check -assert; select -assert-none t:$$dlatch* t:$$adlatch* t:$$dlatchsr t:$$_DLATCH* t:$$_SR_*'

# The bench is compiled on every run, so a patched RTL is never judged by a stale build. The run
# fails unless vvp exits 0 and each of the three figures is printed exactly once.
scan: | $(RTL_BUILD_DIR)
	rm -f $(SCAN_BENCH) $(SCAN_BENCH_LOG)
	$(IVERILOG) -g2012 -Wall -s scan_sequencer_tb -o $(SCAN_BENCH) $(RTL_DIR)/scan_sequencer.sv $(RTL_DIR)/scan_sequencer_tb.sv
	$(VVP) -n $(SCAN_BENCH) > $(SCAN_BENCH_LOG)
	@cat $(SCAN_BENCH_LOG)
	@for figure in mismatches unknown_outputs checked_cycles; do \
	  [ "$$(grep -Ec "^$$figure = [0-9]+$$" $(SCAN_BENCH_LOG))" -eq 1 ] || \
	    { echo "make scan: no single '$$figure = N' line in $(SCAN_BENCH_LOG)" >&2; exit 1; }; \
	done
