# Long sweeps

These sweeps take longer than CI can, so they are make targets, and their results are
recorded here, failures too. Each runs `signoff sim` on `benches/sweeps.toml` and keeps its
log in `build/`.

| target | what it runs | corners |
|---|---|---|
| `make counter-sweep` | the counter sweep on a reference of 16 output periods plus 1/16 of a TDC step, as the logic's reference runs at N = 16: 256 positions across two output periods in one ngspice run of about 1.03 µs | tt, ss_hot, ff_cold |

CI runs the same sweep, 256 positions across two output periods in 1/16-step increments,
on a reference of 4 output periods plus 1/16 step (about 1 ns), which holds the same
positions in a quarter of the simulated time. Both start at a 5 ps maximum step and run
again at 3, 2 and 1.5 ps only after an abort on a time step too small. At 5 ps the
counter deck costs about 6 CPU seconds per simulated nanosecond at tt, so the long
reference takes about 1.8 CPU hours a corner.

In both, the phase-0 clock and the reference come from pulse sources through kit buffers,
and the TDC code is taken from the reference edge against the phase-0 edges at the
counter's pins. P is formed as the logic forms it and compared with one ideal position
fitted over the whole sweep.

## Results

| sweep | counter | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| counter, two periods, eight runs of 32 positions on a 1 ns reference with the TDC on transistors | before the gated window mode | 0 slips | 0 slips | 0 slips | counter bench in the clean-clone CI run of commit 0c4c58d |
| counter, two periods, one run on a 4 ns reference | with the gated window mode | not run | not run | not run | |
| counter, two periods, one run on a 1 ns reference (the CI sweep) | with the gated window mode | 0 slips, every code within 0.47 steps of one ideal, retiming margin 172 ps | not run | not run | schematic, `signoff sim` of the counter bench at tt on commit e500050, 45.3 CPU minutes |
