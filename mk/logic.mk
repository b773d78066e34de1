# Control logic: co-simulation library and tests

PYTHON ?= python3
LOGIC_SOURCES := $(shell cat rtl/cicla_ctrl.f) rtl/cicla_ctrl.f

.PHONY: cosim test-logic

# Build the logic as a d_cosim library for the loop benches
cosim: build/cosim/cicla_cosim.so

build/cosim/cicla_cosim.so: $(LOGIC_SOURCES) benches/cosim/cicla_cosim.sv benches/cosim/build.sh
	sh benches/cosim/build.sh

# Lint, synthesise and simulate the logic, then load the library in ngspice
test-logic: cosim
	$(PYTHON) tests/logic/run_tests.py
