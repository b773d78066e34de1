# Crossing runs outside CI, recorded in doc/crossing_runs.md

CROSSING_CONFIG := signoff/crossings/cicla_crossings.toml
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := dco pg counter_window
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES) steps,crossing-$(bench)-$(crossing)))

.PHONY: crossings crossing-steps $(addprefix crossings-,$(CROSSINGS)) $(CROSSING_RUNS)

# Run one bench at one crossing in its own folder, so that runs can go in parallel.
# The figures print at the end, and the log stays in build/crossings/ either way.
$(CROSSING_RUNS): crossing-%: $(VENV)/.done
	@mkdir -p build/crossings
	@echo "== signoff sim of bench $(word 1,$(subst -, ,$*)) at $(word 2,$(subst -, ,$*))"
	set -o pipefail; signoff sim $(CROSSING_CONFIG) $(word 1,$(subst -, ,$*)) \
	  --corner $(word 2,$(subst -, ,$*)) -j 1 --out build/signoff/cicla_crossings/$(subst -,_,$*) 2>&1 \
	  | tee build/crossings/$(subst -,_,$*).txt

# Run every block's shortest bench at one crossing
$(addprefix crossings-,$(CROSSINGS)): crossings-%: $(foreach bench,$(CROSSING_BENCHES),crossing-$(bench)-%)

# Run them all. Note that counter_window runs two ngspice processes, so make -j2 can
# take four cores.
crossings: $(addprefix crossings-,$(CROSSINGS))

# Run the phase-step bench, which judges the output buffers, at every crossing
crossing-steps: $(addprefix crossing-steps-,$(CROSSINGS))
