# gasket-lc build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all calibrate check test decks pending clean crossings

all: logic decks calibrate

include make/logic.mk
include make/layout.mk
include make/plots.mk
include make/model.mk

# Regenerate the scripted decks
decks: benches/bands.sp

benches/bands.sp: scripts/make_bands_deck.py gasket/bands.py
	$(PYTHON) scripts/make_bands_deck.py > $@

# Whole-IP band search on transistors at tt
# signoff sim prints nothing until the run ends, so follow_sim.py reports
# the simulated time reached every 30 s.
CALIBRATE_OUT := build/calibrate
calibrate: logic decks extracted
	$(PYTHON) scripts/follow_sim.py $(SIGNOFF) sim signoff/vco.toml top --corner tt --out $(CALIBRATE_OUT)

# Unit tests, logic testbench and sign-off of every configuration
check: logic decks
	$(PYTHON) -m pytest tests/
	$(MAKE) pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# Print what is not met or not built yet
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# Each block's shortest bench at the corner crossings, outside CI
# Every bench runs even when an earlier one misses a row, and the target
# fails at the end if any did.
# The stress bench runs at every process corner at high supply.
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_lowcap,ff_cold_highcap
STRESS_CORNERS := ss_cold_hv,ss_hot_hv,sf_cold_hv,sf_hot_hv,fs_cold_hv,fs_hot_hv
crossings: logic decks extracted
	$(SIGNOFF) sim make/crossings_core.toml core --corner $(CROSSING_CORNERS) --out build/crossings/core
	@status=0; for bench in cv buffer divider; do \
	    $(SIGNOFF) sim make/crossings.toml $$bench --corner $(CROSSING_CORNERS),$(STRESS_CORNERS) --samples 0 --out build/crossings/$$bench || status=1; \
	done; \
	$(SIGNOFF) sim make/crossings.toml stress --corner $(STRESS_CORNERS) --samples 0 --out build/crossings/stress || status=1; \
	exit $$status
