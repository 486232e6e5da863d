# Phase noise by source and the jitter estimate, one corner a run

ROOT ?= .
NOISE_WORK ?= $(ROOT)/build/noise
NOISE_BENCH = $(ROOT)/benches/noise

.PHONY: noise noise-typical noise-slow noise-fast noise-summary noise-plots noise-check noise-grid noise-test

noise: noise-typical noise-slow noise-fast noise-plots

# one ngspice process at a time, so the corners run one after another
noise-typical noise-slow noise-fast: noise-%:
	mkdir -p $(NOISE_WORK)
	python3 $(NOISE_BENCH)/run_noise.py --corner $* --workdir $(NOISE_WORK)/$*

# closed loop and summary again from the saved spectra, without simulating
noise-summary:
	for corner in typical slow fast; do \
		python3 $(NOISE_BENCH)/run_noise.py --corner $$corner --workdir $(NOISE_WORK)/$$corner --summary || exit 1; \
	done

noise-plots:
	for corner in typical slow fast; do \
		python3 $(NOISE_BENCH)/plot_noise.py --corner $$corner --workdir $(NOISE_WORK)/$$corner || exit 1; \
	done

# the ISF against DC and white-noise currents, and kicks into single rings of the array
noise-check:
	python3 $(NOISE_BENCH)/isf_check.py --corner typical --workdir $(NOISE_WORK)/typical
	python3 $(NOISE_BENCH)/array_check.py --corner typical --workdir $(NOISE_WORK)/typical

# the kicks of a model bench run again half a kick spacing on, and its jitter with each grid
MODEL_DIR ?= $(ROOT)/build/model/typical
noise-grid:
	python3 $(NOISE_BENCH)/isf_grid.py --corner $(notdir $(MODEL_DIR)) --workdir $(MODEL_DIR)/noise --model $(MODEL_DIR)

noise-test:
	python3 -m pytest -q $(ROOT)/tests/test_noise_model.py $(ROOT)/tests/test_noise_bench.py
