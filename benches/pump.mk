# Pump path benches: pfd, charge_pump and loop_filter

ROOT ?= .
PUMP_WORK ?= $(ROOT)/build/pump
PUMP_BENCH = $(ROOT)/benches/pump

.PHONY: pump pump-charge pump-charge-corners pump-currents pump-tail pump-filter pump-test

pump: pump-charge pump-currents pump-tail pump-filter

# net charge per reference period against fb offset, typical corner
pump-charge:
	mkdir -p $(PUMP_WORK)
	python3 $(PUMP_BENCH)/charge.py --corner typical --out $(PUMP_WORK)

pump-charge-corners:
	mkdir -p $(PUMP_WORK)
	python3 $(PUMP_BENCH)/charge.py --corner slow --out $(PUMP_WORK)
	python3 $(PUMP_BENCH)/charge.py --corner fast --out $(PUMP_WORK)

# up and down current over the window, and leakage with both switches off
pump-currents:
	mkdir -p $(PUMP_WORK)
	for corner in typical slow fast; do \
		python3 $(PUMP_BENCH)/currents.py --corner $$corner --out $(PUMP_WORK) || exit 1; \
	done

pump-tail:
	mkdir -p $(PUMP_WORK)
	for corner in typical slow fast; do \
		python3 $(PUMP_BENCH)/tail.py --corner $$corner --out $(PUMP_WORK) || exit 1; \
	done

pump-test:
	python3 -m pytest -q $(ROOT)/tests/test_pump_measure.py

pump-filter:
	mkdir -p $(PUMP_WORK)
	for corner in typical slow fast; do \
		python3 $(PUMP_BENCH)/admittance.py --corner $$corner --out $(PUMP_WORK) || exit 1; \
	done
