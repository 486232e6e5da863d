# Shortest block benches at the crossings of the specification's ranges, run outside CI

ROOT ?= .
PYTHON ?= python3
CROSSINGS_WORK ?= $(ROOT)/build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_ONLY = slow_cold fast_hot_low fast_passives_high slow_passives_low
CROSSINGS_CORNERS = $(CROSSINGS_ONLY) typical slow fast

.PHONY: crossings crossings-ring crossings-test

# The locked corners run only the parts that the span rows need. The ring
# part stays out while the ring cell changes.
crossings: $(DEPS)
	$(PYTHON) $(ROOT)/benches/crossings.py --workdir $(CROSSINGS_WORK) --jobs $(CROSSINGS_JOBS) \
		--corner $(CROSSINGS_CORNERS) --parts bias div pump filter

crossings-ring: $(DEPS)
	$(PYTHON) $(ROOT)/benches/crossings.py --workdir $(CROSSINGS_WORK) --jobs $(CROSSINGS_JOBS) \
		--corner $(CROSSINGS_ONLY) --parts ring div

crossings-test: $(DEPS)
	$(PYTHON) -m pytest -q $(ROOT)/tests/test_crossings.py
