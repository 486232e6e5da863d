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

# the model's closed-loop scenarios at plan parameters with the kept code-change jumps, relock and
# both ramps at each drift factor from -40 to 125 C (1.15 planned, 1.44 the landed cell), each with its CPU time
DRIFT_FACTORS ?= 1.15 1.44
SCENARIO = $(PYTHON) $(ROOT)/model/closed_loop.py

logic-scenarios: $(DEPS)
	$(SCENARIO) cold_start --workdir $(SCENARIO_WORK)/plan
	for factor in $(DRIFT_FACTORS); do \
		work=$(SCENARIO_WORK)/drift_$$factor; \
		$(SCENARIO) relock --drift-factor $$factor --workdir $$work || exit 1; \
		for direction in up down; do \
			$(SCENARIO) ramp --drift-factor $$factor --options "{\"direction\": \"$$direction\"}" \
				--workdir $$work --out $$work/ramp_$$direction.json || exit 1; \
		done; \
	done
