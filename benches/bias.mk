# Bias and control-voltage benches: bias_gen, vc_follower, window_comparator, vc_preset

ROOT ?= .
BIAS_WORK ?= $(ROOT)/build/bias
BIAS_RUN = python3 $(ROOT)/benches/bias/run_bias.py

.PHONY: bias bias-gen bias-follower bias-comparator bias-preset

bias: bias-gen bias-follower bias-comparator bias-preset

bias-gen:
	$(BIAS_RUN) bias_gen --corner all --workdir $(BIAS_WORK)

bias-follower:
	$(BIAS_RUN) vc_follower --corner all --workdir $(BIAS_WORK)

bias-comparator:
	$(BIAS_RUN) window_comparator --corner all --workdir $(BIAS_WORK)

# settling at typical, leakage at the hot slow corner
bias-preset:
	$(BIAS_RUN) vc_preset --corner typical --workdir $(BIAS_WORK)
	$(BIAS_RUN) vc_preset --corner slow --workdir $(BIAS_WORK)
