# Phase-domain model: block benches at each corner, the model, its plots and the datasheet

ROOT ?= .
MODEL_WORK ?= $(ROOT)/build/model
MODEL_WORKERS ?= 3
MODEL_CORNERS = typical slow fast
MODEL_RESULTS = $(foreach c,$(MODEL_CORNERS),$(MODEL_WORK)/$(c)/results.json)
MODEL_RUN = python3 $(ROOT)/benches/model/run.py --workers $(MODEL_WORKERS)

.PHONY: model model-corners model-plots datasheet model-pump-grid model-test

# one corner (CORNER=typical, slow or fast), run again every time
model:
	mkdir -p $(MODEL_WORK)/$(CORNER)
	$(MODEL_RUN) --corner $(CORNER) --workdir $(MODEL_WORK)/$(CORNER)

model-corners:
	for corner in $(MODEL_CORNERS); do \
		mkdir -p $(MODEL_WORK)/$$corner; \
		$(MODEL_RUN) --corner $$corner --workdir $(MODEL_WORK)/$$corner || exit 1; \
	done

# plots and datasheet from the corners' results, running only the corners that have none
$(MODEL_WORK)/%/results.json:
	mkdir -p $(MODEL_WORK)/$*
	$(MODEL_RUN) --corner $* --workdir $(MODEL_WORK)/$*

model-plots: $(MODEL_RESULTS)
	python3 $(ROOT)/benches/model/plots.py --results $(MODEL_WORK) --out $(ROOT)/doc/plots

datasheet: $(MODEL_RESULTS)
	python3 $(ROOT)/benches/model/datasheet.py --results $(MODEL_WORK) --out $(ROOT)/doc/datasheet.md

# pump charge figures with and without fine time points round the first, unmeasured pair of edges
model-pump-grid:
	python3 $(ROOT)/benches/model/pump_grid.py --corner $(CORNER) --workdir $(MODEL_WORK)/pump_grid/$(CORNER)

model-test:
	python3 -m pytest -q $(ROOT)/tests/test_model_loop.py $(ROOT)/tests/test_model_modes.py \
		$(ROOT)/tests/test_model_spur.py $(ROOT)/tests/test_model_bench.py $(ROOT)/tests/test_model_supply.py
