# rosedge: simulation, checks and the parts still to come

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/rosedge.toml
BENCHES := tau onset edge stepdown mismatch power startup loop main
CORNERS := tt ss_cold ff_hot

include mk/rtl.mk

.PHONY: all sim corners mc check test signoff clean
.PHONY: layout pex model spacetime scan flow datasheet

all: rtl

# every bench once at typical, the main bench with the sequencer last
sim: rtl
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out build/sim/$$bench || exit 1; \
	done

corners: rtl
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$corner-$$bench || exit 1; \
	done; done

mc: rtl
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 5 --out build/mc

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# not built yet: each stands in signoff/pending
layout pex model spacetime scan flow datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build
