# Real-number model of CICLA in Verilator

PYTHON ?= python3
MODEL_SOURCES := $(wildcard model/*.sv) $(shell cat rtl/cicla_ctrl.f) rtl/cicla_ctrl.f
MODEL_PARAMS ?= tests/cases/model/params_tt.json

.PHONY: model model-cold model-transfer logic-bench

# Build the model binary
model: build/model/obj/cicla_model

build/model/obj/cicla_model: $(MODEL_SOURCES)
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run build

# Cold start and jitter transfer for every N on the test parameters
model-cold: model
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run cold

model-transfer: model
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run transfer

# Self-checking logic bench around the model
logic-bench: model
	$(PYTHON) model/logic_bench.py
