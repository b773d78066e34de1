# CICLA build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Benches and scripts run on the project's own Python environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup check test signoff pending clean

# Run the model's cold start at N = 16, print its states and plot the lock
all: cold-start

# Create the Python environment, build the logic for co-simulation and the model
setup: $(VENV)/.done cosim model

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

include $(wildcard mk/*.mk)

# Run the unit tests
test: test-measure test-logic

# Run every configuration through signoff, whole; print the open items either way
signoff: cosim model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Print the open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Build, test and sign off, as CI does
check: setup test signoff

clean:
	rm -rf build
