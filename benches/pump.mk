# Pump path benches: pfd, charge_pump and loop_filter

ROOT ?= .
PUMP_WORK ?= $(ROOT)/build/pump
PUMP_BENCH = $(ROOT)/benches/pump
PUMP_CORNERS ?= typical slow fast
PUMP_CODES = 0 1 2 3 4 5 6 7
PUMP_CORNER_CODES = 0 3 7

.PHONY: pump pump-charge pump-charge-corners pump-currents pump-tail pump-gain pump-filter pump-test

pump: pump-charge pump-charge-corners pump-currents pump-tail pump-gain pump-filter

# net charge per reference period against fb offset, every code at typical
pump-charge:
	mkdir -p $(PUMP_WORK)
	for code in $(PUMP_CODES); do \
		python3 $(PUMP_BENCH)/charge.py --corner typical --trim $$code --out $(PUMP_WORK) || exit 1; \
	done

pump-charge-corners:
	mkdir -p $(PUMP_WORK)
	for corner in slow fast; do for code in $(PUMP_CORNER_CODES); do \
		python3 $(PUMP_BENCH)/charge.py --corner $$corner --trim $$code --out $(PUMP_WORK) || exit 1; \
	done; done

# up and down current over the window, and leakage with both switches off
pump-currents:
	mkdir -p $(PUMP_WORK)
	for corner in $(PUMP_CORNERS); do for code in $(PUMP_CODES); do \
		python3 $(PUMP_BENCH)/currents.py --corner $$corner --trim $$code --out $(PUMP_WORK) || exit 1; \
	done; done

pump-tail:
	mkdir -p $(PUMP_WORK)
	for corner in $(PUMP_CORNERS); do for code in $(PUMP_CORNER_CODES); do \
		python3 $(PUMP_BENCH)/tail.py --corner $$corner --trim $$code --out $(PUMP_WORK) || exit 1; \
	done; done

# slope near zero offset, zero crossing and leakage of every code, ib_pump from bias_gen
pump-gain:
	mkdir -p $(PUMP_WORK)
	for corner in $(PUMP_CORNERS); do \
		python3 $(PUMP_BENCH)/gain.py --corner $$corner --out $(PUMP_WORK)/gain || exit 1; \
	done

pump-test:
	python3 -m pytest -q $(ROOT)/tests/test_pump_measure.py $(ROOT)/tests/test_pump_gain.py

pump-filter:
	mkdir -p $(PUMP_WORK)
	for corner in $(PUMP_CORNERS); do \
		python3 $(PUMP_BENCH)/admittance.py --corner $$corner --out $(PUMP_WORK) || exit 1; \
	done
