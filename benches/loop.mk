# Loop bench targets beyond `make loop`: time-step convergence, the whole transistor run, the fallback

ROOT ?= .
LOOP_WORK ?= $(ROOT)/build
LOOP_CORNERS = typical slow fast

.PHONY: loop-convergence loop-convergence-corners loop-tuning-deck loop-vc-step loop-whole loop-whole-corners loop-fallback loop-plots loop-test

# array frequency and local gain near 600 MHz at 47, 50, 100, 106 and 200 steps a ring cycle
loop-convergence:
	python3 $(ROOT)/benches/loop_convergence.py --corner $(CORNER) --workdir $(LOOP_WORK)/loop_convergence/$(CORNER)

loop-convergence-corners:
	for corner in $(LOOP_CORNERS); do \
		$(MAKE) --no-print-directory loop-convergence CORNER=$$corner || exit 1; \
	done

# half of the array against the whole array: frequency at four points, local gain at two
loop-tuning-deck:
	python3 $(ROOT)/benches/tuning_deck.py --corner $(CORNER) --workdir $(LOOP_WORK)/tuning_deck/$(CORNER)

# ring 2's frequency after a 3 mV step of vc (BAND and VC near the 600 MHz point)
VC ?= 1.19296
loop-vc-step:
	python3 $(ROOT)/benches/loop_convergence.py --corner $(CORNER) --band $(BAND) --vc $(VC) --vc-step \
		--workdir $(LOOP_WORK)/loop_vcstep/$(CORNER)

# whole transistor run at any length, then the fallback's cycles started in lock as well
loop-whole:
	python3 $(ROOT)/benches/loop.py --corner $(CORNER) --mode both --workdir $(LOOP_WORK)/loop_whole/$(CORNER)

loop-whole-corners:
	for corner in $(LOOP_CORNERS); do \
		$(MAKE) --no-print-directory loop-whole CORNER=$$corner || exit 1; \
	done

# behavioural settling run and ten transistor cycles started in lock
loop-fallback:
	python3 $(ROOT)/benches/loop.py --corner $(CORNER) --mode fallback --workdir $(LOOP_WORK)/loop_fallback/$(CORNER)

# doc/plots from a finished run folder (RUN=build/loop_whole/typical)
RUN ?= $(LOOP_WORK)/loop_whole/$(CORNER)
loop-plots:
	python3 $(ROOT)/benches/plot_loop.py $(RUN) --out $(ROOT)/doc/plots

loop-test:
	python3 -m pytest -q $(ROOT)/tests/test_loop_bench.py $(ROOT)/tests/test_edges.py $(ROOT)/tests/test_step_response.py \
		$(ROOT)/tests/test_tuning_deck.py
