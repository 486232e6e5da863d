# Dividers and reference buffer

ROOT ?= .
DIV_WORK ?= $(ROOT)/build/div

.PHONY: div div-corners div-typical div-slow div-fast div-test

div: div-typical

div-corners: div-typical div-slow div-fast

div-typical div-slow div-fast: div-%:
	python3 $(ROOT)/benches/div/run_div.py --corner $* --workdir $(DIV_WORK)

div-test:
	python3 -m pytest -q $(ROOT)/tests/test_div_counting.py
