# Array skew: one ring's supply 10 % low at each corner, and mismatch at typical

ROOT ?= .
ARRAY_WORK ?= $(ROOT)/build/array
ARRAY_RUN = python3 $(ROOT)/benches/array/run_array.py
ARRAY_CORNERS = typical slow fast
SAMPLES ?= 200
FIRST_SEED ?= 1

.PHONY: array array-droop array-mismatch array-sweep array-test array-ring-shift array-buffer

array: array-droop array-mismatch

# droop_ring 1 is at an end of the line, 2 inside
array-droop:
	@for corner in $(ARRAY_CORNERS); do for ring in 1 2; do \
		echo "== $$corner, droop ring $$ring"; \
		$(ARRAY_RUN) --corner $$corner --droop-ring $$ring --workdir $(ARRAY_WORK)/$${corner}_droop$$ring || exit 1; \
	done; done

# the 20 samples of the skew_mismatch row, two at a time
array-mismatch:
	python3 $(ROOT)/benches/array/sweep.py --samples 20 --first-seed 1 --workdir $(ARRAY_WORK)/mismatch

# the record sweep; SAMPLES and FIRST_SEED split it into parts
array-sweep:
	python3 $(ROOT)/benches/array/sweep.py --samples $(SAMPLES) --first-seed $(FIRST_SEED) \
		--workdir $(ARRAY_WORK)/sweep_$(FIRST_SEED)_$(SAMPLES)

array-test:
	python3 -m pytest -q $(ROOT)/tests/test_array_skew.py

# free-running frequency change of the array with every ring's supply 10 % low
array-ring-shift:
	@for corner in $(ARRAY_CORNERS); do \
		$(ARRAY_RUN) --corner $$corner --ring-shift --workdir $(ARRAY_WORK)/$${corner}_ring_shift || exit 1; \
	done

# clock buffer delay spread, driven by the ring node of mismatch sample 1 at typical
array-buffer:
	$(ARRAY_RUN) --corner typical --droop-ring 0 --seed 1 --workdir $(ARRAY_WORK)/buffer_source
	python3 $(ROOT)/benches/array/buffer_delay.py --waves $(ARRAY_WORK)/buffer_source/skew1/waves.dat \
		--workdir $(ARRAY_WORK)/buffer_delay
