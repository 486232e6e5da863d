# Logic: sdo_ctrl, its bench around the model, and the model's closed-loop scenarios

ROOT ?= .
PYTHON ?= python3
LOGIC_WORK ?= $(ROOT)/build/logic
SCENARIO_WORK ?= $(ROOT)/build/scenarios

.PHONY: logic logic-test logic-synth logic-trim-table logic-scenarios

# the self-checking bench, as signoff runs it
logic: $(DEPS)
	SIGNOFF_DIR=$(LOGIC_WORK) $(PYTHON) $(ROOT)/benches/logic/run.py

logic-test: $(DEPS)
	$(PYTHON) -m pytest -q $(ROOT)/tests/test_logic_synth.py $(ROOT)/tests/test_logic_trim.py \
		$(ROOT)/tests/test_logic_plant.py $(ROOT)/tests/test_logic_closed_loop.py

logic-synth:
	mkdir -p $(LOGIC_WORK)
	yosys -q -p "read_slang $(ROOT)/rtl/*.sv --top sdo_ctrl; synth -top sdo_ctrl; tee -o $(LOGIC_WORK)/synth_stat.txt stat"

# the trim table from the kept typical LoopParams fields (PARAMS=file.json for another set)
logic-trim-table:
	$(PYTHON) $(ROOT)/model/make_trim_table.py --params $(or $(PARAMS),$(ROOT)/model/trim_inputs.json)

# the model's closed-loop scenarios at plan parameters, each with its CPU time
logic-scenarios: $(DEPS)
	$(PYTHON) $(ROOT)/model/closed_loop.py cold_start --workdir $(SCENARIO_WORK)
	$(PYTHON) $(ROOT)/model/closed_loop.py relock --workdir $(SCENARIO_WORK)
	$(PYTHON) $(ROOT)/model/closed_loop.py ramp --options '{"direction": "up"}' \
		--workdir $(SCENARIO_WORK) --out $(SCENARIO_WORK)/ramp_up.json
	$(PYTHON) $(ROOT)/model/closed_loop.py ramp --options '{"direction": "down"}' \
		--workdir $(SCENARIO_WORK) --out $(SCENARIO_WORK)/ramp_down.json
