# Long sweeps outside CI, recorded in doc/sweeps.md

SWEEP_CORNERS := tt ss_hot ff_cold

.PHONY: counter-sweep $(addprefix counter-sweep-,$(SWEEP_CORNERS))

# Sweep the counter's reference across two output periods at each corner, on a
# reference of 16 output periods. Each corner is one ngspice run of about 1 us of
# simulated time; the log stays in build/
$(addprefix counter-sweep-,$(SWEEP_CORNERS)): counter-sweep-%: $(VENV)/.done
	@mkdir -p build
	set -o pipefail; signoff sim benches/sweeps.toml counter_sweep --corner $* 2>&1 \
	  | tee build/counter_sweep_$*.txt

counter-sweep: $(addprefix counter-sweep-,$(SWEEP_CORNERS))
