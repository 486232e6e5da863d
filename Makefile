# faltile-sdo-clock
PYTHON ?= python3
CORNER ?= typical
ROOT ?= .
DEPS := build/.deps

.PHONY: all deps build test loop loop-behavioural fine-range signoff clean

all: build test

# python packages the benches and tests import
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

deps: $(DEPS)

# generated netlists, checked against the committed ones
build: $(DEPS)
	$(PYTHON) cells/make_ring_end.py
	git diff --exit-code -- cells/ring_end.spice

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# whole transistor loop at one corner (CORNER=typical, slow or fast)
loop: $(DEPS)
	$(PYTHON) benches/loop.py --corner $(CORNER) --workdir build/loop/$(CORNER)

# behavioural oscillator and dividers around the transistor pump path
loop-behavioural: $(DEPS)
	$(PYTHON) benches/loop.py --corner $(CORNER) --mode settling --workdir build/loop_behavioural/$(CORNER)

# fine DAC range of the array in one band (BAND=4 holds 600 MHz at typical)
BAND ?= 4
fine-range: $(DEPS)
	$(PYTHON) benches/fine_range.py --corner $(CORNER) --band $(BAND) --workdir build/fine_range/$(CORNER)

signoff: build
	signoff run signoff/sdo_clock.toml

clean:
	rm -rf build

include $(wildcard benches/*.mk)
