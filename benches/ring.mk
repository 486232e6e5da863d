# Ring bench at one corner, its phase jumps, supply-ramp settling and tripled wire loads

ROOT ?= .
PYTHON ?= python3
RING_WORK ?= $(ROOT)/build/ring

.PHONY: ring ring-jumps ring-settling ring-settling-held ring-loads3 ring-test ring-tuning ring-follower ring-filter \
	ring-run-length

ring:
	$(AT)$(PYTHON) $(ROOT)/benches/ring/run.py --corner $(CORNER) --workdir $(RING_WORK)/$(CORNER)$(if $(TEMP),_t$(TEMP))

ring-jumps:
	$(PYTHON) $(ROOT)/benches/ring/jumps.py --corner $(CORNER) --workdir $(RING_WORK)/jumps_$(CORNER)

ring-settling:
	$(PYTHON) $(ROOT)/benches/ring/settling.py --corner $(CORNER) --workdir $(RING_WORK)/settling_$(CORNER)

# the ring cell's own wire loads tripled, as a margin for extraction
# TEMP moves the corner to a crossing, as signoff's `at` does: CORNER=slow TEMP=-40 is slow-cold.
TEMP ?=
LOADS3_CORNER = $(or $(CORNER),typical)
AT = $(if $(TEMP),SIGNOFF_CORNER=$(CORNER) SIGNOFF_TEMP=$(TEMP) )
ring-loads3:
	$(AT)$(PYTHON) $(ROOT)/benches/ring/run.py --corner $(LOADS3_CORNER) --load-factor 3 \
		--workdir $(RING_WORK)/$(LOADS3_CORNER)$(if $(TEMP),_t$(TEMP))_loads3

ring-test:
	$(PYTHON) -m pytest -q $(ROOT)/tests/test_ring_measure.py $(ROOT)/tests/test_ring_bench.py

# mid-code tuning of this cell and of the cell before the steered DAC (REVISION)
REVISION ?= 3f9b107
ring-tuning:
	$(PYTHON) $(ROOT)/benches/ring/tuning.py --corner $(CORNER) --workdir $(RING_WORK)/tuning_here_$(CORNER)
	$(PYTHON) $(ROOT)/benches/ring/tuning.py --corner $(CORNER) --revision $(REVISION) \
		--workdir $(RING_WORK)/tuning_$(REVISION)_$(CORNER)

# the master current after the supply ramp with the ring held, this cell and REVISION's
ring-settling-held:
	$(PYTHON) $(ROOT)/benches/ring/settling.py --corner $(CORNER) --held
	$(PYTHON) $(ROOT)/benches/ring/settling.py --corner $(CORNER) --held --revision $(REVISION)

# dump follower: offset from fold and peaking
ring-follower:
	$(PYTHON) $(ROOT)/benches/ring/follower.py --corner $(CORNER) --workdir $(RING_WORK)/follower_$(CORNER)

# fine filter: ring current after a fine code step, fine_fast low and high
ring-filter:
	$(PYTHON) $(ROOT)/benches/ring/filter.py --corner $(CORNER) --workdir $(RING_WORK)/filter_$(CORNER)

# frequency read against the settling time: three states, then the edges of bands 0 and 1, then the drift band
ring-run-length:
	$(PYTHON) $(ROOT)/benches/ring/run_length.py --corner $(CORNER) --workdir $(RING_WORK)/run_length_$(CORNER)
	$(PYTHON) $(ROOT)/benches/ring/run_length.py --corner $(CORNER) --edges --workdir $(RING_WORK)/run_length_edges_$(CORNER)
	$(PYTHON) $(ROOT)/benches/ring/run_length.py --corner $(CORNER) --drift --workdir $(RING_WORK)/run_length_drift_$(CORNER)
