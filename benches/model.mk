# Phase-domain model: block benches at each corner, the model, its plots and the datasheet

ROOT ?= .
MODEL_WORK ?= $(ROOT)/build/model
MODEL_WORKERS ?= 3
MODEL_CORNERS = typical slow fast

.PHONY: model model-corners model-plots datasheet model-test

# one corner (CORNER=typical, slow or fast)
model: $(MODEL_WORK)/$(CORNER)/results.json

model-corners: $(foreach c,$(MODEL_CORNERS),$(MODEL_WORK)/$(c)/results.json)

$(MODEL_WORK)/%/results.json:
	mkdir -p $(MODEL_WORK)/$*
	python3 $(ROOT)/benches/model/run.py --corner $* --workers $(MODEL_WORKERS) \
		--workdir $(MODEL_WORK)/$* > $(MODEL_WORK)/$*.log 2>&1 || { cat $(MODEL_WORK)/$*.log; exit 1; }
	cat $(MODEL_WORK)/$*.log

model-plots: model-corners
	python3 $(ROOT)/benches/model/plots.py --results $(MODEL_WORK) --out $(ROOT)/doc/plots

datasheet: model-corners
	python3 $(ROOT)/benches/model/datasheet.py --results $(MODEL_WORK) --out $(ROOT)/doc/datasheet.md

model-test:
	python3 -m pytest -q $(ROOT)/tests/test_model_loop.py $(ROOT)/tests/test_model_modes.py \
		$(ROOT)/tests/test_model_spur.py $(ROOT)/tests/test_model_bench.py
