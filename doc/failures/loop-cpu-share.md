# Loop bench over its CPU share

The loop bench at tt took 77.9 minutes of CPU (schematic, run folder `build/loopbench/tt1`),
against a share of 20 minutes a corner in the 200-minute budget of a sign-off run. The runs
split as follows:

| run | step | simulated | CPU |
|---|---|---|---|
| fixed codes from the operating point | 5 ps | 25 ns, 26.6 s/ns | 11 min |
| two carried-on runs at candidate lock codes | 3 ps | 2 × 25 ns, 20.8 and 22.4 s/ns | 18 min |
| settling run, behavioural | 2 ps | 140 cycles | 4.4 min |
| transistor run | 3 ps | 124.5 ns, 19.5 s/ns | 40 min |
| calibration and model | | | about 4.5 min |

The transistor run alone is twice the share. It has 41409 time points at a 3 ps maximum step,
3.9 Newton iterations a point, and 82 % of its time goes into the device load of about 1100
transistors, so neither the solver's options nor the logic's co-simulation can close the gap.
Its 25 cycles and the six cycles of register writes before them are the least that the
count, sign, spur and agreement checks need.

## Fix

The 5 ps run and the two code runs are replaced by one fixed-code run of 200 DCO periods
(50 ns) at the transistor run's step, carried on into the transistor run. The lock code is
the one that the calibrated fine gain puts nearest N × 250 MHz from the frequency measured at
the calibrated code, and the transistor run switches to it at its start. The 50 ns and the
24 ns of register writes put PHASE about 75 ns after the operating point, which the ring
supply needs to settle under 2 kHz/ns of drift (about 60 ns at tt, see "Transistor loop run
released while the DCO still drifted"). The register writes are the logic's reset sequence,
so the hold stays at six cycles. Simulated time before the transistor run falls from 75 ns
to 50 ns.

## Results

Runs of `signoff sim signoff/cicla.toml loop` on the schematic, run folders `build/loop2/tt`
and `build/loop2/ff_cold`, started together on a machine that other benches kept loaded on
all 8 cores. Their CPU rates are 25 to 30 % above those of `build/loopbench/tt1` for the same
step, so they are upper bounds.

| run | tt | ff_cold |
|---|---|---|
| calibration (block runs) | 15 runs, about 5 min | 16 runs, about 4.5 min |
| fixed codes at 3 ps, 50 ns | 26.9 s/ns, 22.5 min, ending at −47 kHz/ns | 33.8 s/ns, 28.2 min, ending at −23 kHz/ns |
| lock code from the fine gain | fine 91 (from 96), +0.34 MHz | fine 142 (from 135), +0.03 MHz |
| settling run, behavioural | 269 s, 70 locked cycles | 313 s, 57 locked cycles |
| transistor run | stopped by hand at 13 min of CPU, before its end | stopped at 3 ps and 2.5 ps (about 4 min), then stopped by hand 13 min into 2 ps |

At ff_cold the fixed-code deck now runs at 3 ps, where the earlier bench stopped at 5 ps and
fell back to 2 ps (see "Closed-loop top level has no operating point at ff_cold"). The
transistor run still needs 2 ps there (see "Closed-loop top level stops at the first reference
edge at ff_cold"), about 45 s/ns for 123 ns, or 92 minutes.

Neither run reached its figures. The tt run was stopped during its transistor run, and the
ff_cold run was stopped by hand 13 minutes into its 2 ps transistor run, so neither
prints `cpu_minutes` and no loop row comes from them.

The share of 20 minutes a corner is not met. From the rates above the bench needs about 75
minutes at tt (the transistor run 40 to 55 of them) and about 130 at ff_cold (the transistor
run about 92). The share would need a transistor run of under 10 minutes, a fifth of the present
one, and at ff_cold a step of 3 ps in the closed loop as well.
