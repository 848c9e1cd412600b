# Datasheet plots

PLOT_BUILD   := build/plots
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold,ss_cold_lowcap
TUNE_CORNERS := tt,ss_cold,ss_hot,ff_cold

.PHONY: datasheet-plots datasheet-runs datasheet-figures

datasheet-plots: datasheet-figures layout-png

# Bench runs, one corner at a time on one core
# The cv run exits non-zero because vdd minus vgb misses its row at the slow
# corners, so its status is ignored and plot_cv.py fails on a missing curve.
datasheet-runs: logic decks extracted
	$(SIGNOFF) sim signoff/vco.toml bands --corner tt --samples 0 -j 1 --out $(PLOT_BUILD)/bands
	$(SIGNOFF) sim signoff/vco.toml startup --corner tt -j 1 --out $(PLOT_BUILD)/startup
	$(SIGNOFF) sim signoff/vco.toml pnoise --corner tt -j 1 --out $(PLOT_BUILD)/pnoise
	-$(SIGNOFF) sim signoff/vco.toml cv --corner $(PLOT_CORNERS) -j 1 --out $(PLOT_BUILD)/cv
	$(SIGNOFF) sim signoff/vco.toml model --corner $(TUNE_CORNERS) -j 1 --out $(PLOT_BUILD)/model

# Plots from the run folders
datasheet-figures: datasheet-runs
	$(PYTHON) scripts/plot_bands.py $(PLOT_BUILD)/bands doc/bands_tt.png
	$(PYTHON) scripts/plot_cv.py $(PLOT_BUILD)/cv doc/cv_corners.png
	$(PYTHON) scripts/plot_noise.py $(PLOT_BUILD)/pnoise doc/noise_tt.png
	$(PYTHON) scripts/plot_startup.py $(PLOT_BUILD)/startup doc/startup_tt.png
	$(PYTHON) scripts/plot_tuning.py $(PLOT_BUILD)/model doc/tuning_gain.png
