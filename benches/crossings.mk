# Shortest block benches at the crossings of the specification's ranges, run outside CI

ROOT ?= .
PYTHON ?= python3
CROSSINGS_WORK ?= $(ROOT)/build/crossings

.PHONY: crossings crossings-test

# the four crossings, then the locked corners that the span rows are judged against
crossings: $(DEPS)
	$(PYTHON) $(ROOT)/benches/crossings.py --workdir $(CROSSINGS_WORK) \
		--corner slow_cold fast_hot_low fast_passives_high slow_passives_low typical slow fast

crossings-test: $(DEPS)
	$(PYTHON) -m pytest -q $(ROOT)/tests/test_crossings.py
