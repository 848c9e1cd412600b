# Model records, outside CI

MODEL_SIM ?= build/model-sim
MODEL_RECORDS := doc/records
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: model-sim model-records

# Model bench at its four corners, which leaves each corner's parameter file
# and check-run frequencies in its run folder
# Refuse a tree with uncommitted changes, and stamp the run with its commit,
# because the records name the commit that they ran on.
model-sim: logic decks extracted
	@test -z "$$(git status --porcelain --untracked-files=no)" || \
	  { echo "model-sim: commit your changes first, the records name the commit"; exit 1; }
	$(SIGNOFF) sim signoff/vco.toml model --corner $(MODEL_CORNERS) --out $(MODEL_SIM)
	git rev-parse --short HEAD > $(MODEL_SIM)/commit

# Searches on the model at every BLE channel, at mid-tune and at 0.6 and
# 1.2 V, from the files of a model-sim run of the same commit. The records
# are written before the exit status reports a missed search.
model-records:
	$(PYTHON) benches/model.py records $(MODEL_SIM) $(MODEL_RECORDS)
