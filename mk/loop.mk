# Closed-loop bench, lock plot and block swaps

LOOP_RUN := build/signoff/cicla.sim.loop/spec/loop/tt
SWAPS := tdc counter pg dco

.PHONY: loop loop-whole loop-swaps $(addprefix loop-swap-,$(SWAPS))

# Run the loop bench at tt and plot its lock transient
loop: cosim $(VENV)/.done
	signoff sim signoff/cicla.toml loop --corner tt
	$(PYTHON) benches/plot_loop.py $(LOOP_RUN) --corner tt

# Close the loop at tt with one block on transistors and the rest behavioural.
# Each takes 30 to 60 minutes of one core; the log stays in build/ either way.
$(addprefix loop-swap-,$(SWAPS)): loop-swap-%: cosim
	@mkdir -p build
	set -o pipefail; signoff sim benches/loop_swaps.toml swap_$* --corner tt 2>&1 \
	  | tee build/loop_swap_$*.txt

loop-swaps: $(addprefix loop-swap-,$(SWAPS))

# Settle and hold the whole loop on transistors in one run at tt, outside CI.
# It takes two to three hours of one core; the log stays in build/.
loop-whole: cosim
	@mkdir -p build
	set -o pipefail; signoff sim benches/loop_swaps.toml whole --corner tt 2>&1 \
	  | tee build/loop_whole.txt
