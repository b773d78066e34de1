# OpenROAD flow of the control logic

PYTHON ?= python3

.PHONY: flow flow-bench

# Place and route cicla_ctrl into build/flow/run
flow:
	flow/run.sh build/flow/run

# Run the flow afresh in build/flow/bench and print its slack and violations
flow-bench:
	$(PYTHON) flow/bench.py
