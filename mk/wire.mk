# The whole configuration at twice the wire loads, outside CI

.PHONY: wire-2

# Run every row at every corner with wire_scale = 2 under its own name, so the
# report stays apart from the 1x run's; the log stays in build/
wire-2: cosim model
	@mkdir -p build
	sed '1a name = "cicla_wire2"' signoff/cicla.toml > build/cicla_wire2.toml
	set -o pipefail; signoff run build/cicla_wire2.toml -D wire_scale=2 2>&1 | tee build/wire_2.txt

.PHONY: margins

# Write the datasheet's margin table from the 1x and 2x runs of signoff, each
# named by the words in RUN_1X and RUN_2X
RUN_1X ?= signoff run of commit $(shell git rev-parse --short HEAD) at 1x wire loads
RUN_2X ?= make wire-2 of commit $(shell git rev-parse --short HEAD)
margins:
	python3 benches/margins.py --run 1× build/signoff/cicla "$(RUN_1X)" \
	  --run 2× build/signoff/cicla_wire2 "$(RUN_2X)"
