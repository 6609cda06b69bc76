# rosedge: simulation, checks and the parts still to come

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/rosedge.toml
BENCHES := tau onset edge stepdown readout mismatch power startup loop restart_3n restart_300n drop_3n drop_300n brownout_3n brownout_300n model main
CORNERS := tt ss_cold ff_hot

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

.PHONY: all sim corners crossings tau-codes mc check test signoff clean

comma := ,
space := $(empty) $(empty)

all: rtl

# every bench once at typical, the main bench with the sequencer last, then the sequencer's own bench
sim: rtl layout-gds model
	@for bench in $(BENCHES) scan; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out build/sim/$$bench || exit 1; \
	done

corners: rtl layout-gds model
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$corner-$$bench || exit 1; \
	done; done

# outside CI: the crossings of the ranges that the locked corners leave out. tau_typ is stated at tt alone and
# reads as missed at every crossing, so the runs go on past a miss (exit 1) but stop on a configuration
# that can't be read (exit 2); read the other rows in the output
CROSSING := build/cross/crossing.toml
BIAS_CROSSING := build/cross/bias_crossing.toml
crossings: rtl layout-gds
	mkdir -p build/cross
	cat $(CONFIG) benches/crossings.toml > $(CROSSING)
	cat signoff/bias.toml benches/crossings.toml > $(BIAS_CROSSING)
	$(SIGNOFF) sim $(CROSSING) tau onset edge startup --corner ss_fastpassives,ff_slowpassives --out build/cross/passives || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) tau onset edge --corner ff_hot --at vdd=1.08 --at vddd=1.08 --out build/cross/ff-hot-low || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) startup --corner ff_hot --at vdd=1.08 --out build/cross/ff-hot-low-startup || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) tau onset edge startup --corner ss_cold --at temp=85 --out build/cross/ss-hot || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) tau onset edge startup --corner ff_hot --at temp=-10 --out build/cross/ff-cold || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(BIAS_CROSSING) bias_tau bias_start --corner ss_fastpassives,ff_slowpassives --out build/cross/bias-passives || [ $$? -eq 1 ]
	$(SIGNOFF) sim signoff/bias.toml bias_tau bias_start --corner ff_hot --at vdd=1.08 --at vddd=1.08 --out build/cross/bias-ff-hot-low || [ $$? -eq 1 ]
	$(SIGNOFF) sim signoff/bias.toml bias_tau bias_start --corner ss_cold --at temp=85 --out build/cross/bias-ss-hot || [ $$? -eq 1 ]
	$(SIGNOFF) sim signoff/bias.toml bias_tau bias_start --corner ff_hot --at temp=-10 --out build/cross/bias-ff-cold || [ $$? -eq 1 ]

# outside CI: the row's five light levels at codes 1 and 3, with the extracted strip in place
CODES_CONFIG := build/codes/tau_codes.toml
tau-codes: rtl layout-gds
	mkdir -p build/codes
	cat $(CONFIG) benches/tau_codes.toml > $(CODES_CONFIG)
	$(SIGNOFF) sim $(CODES_CONFIG) tau_code1 tau_code3 --corner $(subst $(space),$(comma),$(CORNERS)) --out build/codes/runs

mc: rtl layout-gds
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 5 --out build/mc

test:
	$(PYTHON) -m pytest -q tests

# Every configuration. The row extracts the strip for itself and the bias needs neither, so the three
# run side by side, and their outputs follow one another once all have ended.
signoff: rtl layout-gds model
	mkdir -p build
	$(SIGNOFF) run signoff/strip.toml > build/signoff-strip.log 2>&1 & strip=$$!; \
	$(SIGNOFF) run signoff/bias.toml > build/signoff-bias.log 2>&1 & bias=$$!; \
	$(SIGNOFF) run $(CONFIG) > build/signoff-rosedge.log 2>&1; row=$$?; \
	wait $$strip; strip_status=$$?; wait $$bias; bias_status=$$?; \
	cat build/signoff-strip.log build/signoff-bias.log build/signoff-rosedge.log; \
	echo "signoff exit status: strip $$strip_status, bias $$bias_status, row $$row"; \
	[ $$strip_status -eq 0 ] && [ $$bias_status -eq 0 ] && [ $$row -eq 0 ]

check: test signoff

# The datasheet is written from the last signoff runs in SIGNOFF_OUT, which RUN names.
SIGNOFF_OUT ?= build/signoff
RUN ?= the last signoff runs in this tree
.PHONY: datasheet
datasheet: $(PLOT_PYTHON)
	$(PLOT_PYTHON) -m tools.datasheet $(SIGNOFF_OUT) "$(RUN)"

clean:
	rm -rf build
