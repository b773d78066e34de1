# Real-number model of CICLA in Verilator

PYTHON ?= python3
MODEL_SOURCES := $(wildcard model/*.sv model/*.cpp) $(shell cat rtl/cicla_ctrl.f) rtl/cicla_ctrl.f
MODEL_PARAMS ?= tests/cases/model/params_tt.json

.PHONY: model model-cold model-transfer logic-bench cold-start

# Build the model binary
model: build/model/obj/cicla_model

build/model/obj/cicla_model: $(MODEL_SOURCES)
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run build

# Cold start at N = 16 on the test parameters, with its states and the lock plot
cold-start: $(VENV)/.done model
	$(PYTHON) model/plot_cold_start.py $(MODEL_PARAMS) --n 16 --plot build/cold_start_n16.png

# Cold start and jitter transfer for every N on the test parameters
model-cold: model
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run cold

model-transfer: model
	$(PYTHON) model/run_model.py $(MODEL_PARAMS) --run transfer

# Self-checking logic bench around the model
logic-bench: model
	$(PYTHON) model/logic_bench.py
