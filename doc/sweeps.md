# Long sweeps

These sweeps take longer than CI can, so they are make targets, and their results are
recorded here, failures too. Each runs `signoff sim` on `benches/sweeps.toml` and keeps its
log in `build/`.

| target | what it runs | corners |
|---|---|---|
| `make counter-sweep` | the counter bench with the reference swept across two output periods in 1/16-step increments (256 positions, eight ngspice runs of 32) | tt, ss_hot, ff_cold |

CI runs the same bench over one output period in 1/8-step increments (64 positions, two ngspice runs of 32).

## Results

| sweep | counter | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| counter, two periods | before the gated window mode | 0 slips | 0 slips | 0 slips | counter bench in the clean-clone CI run of commit 0c4c58d |
| counter, two periods | with the gated window mode | not run | not run | not run | |
