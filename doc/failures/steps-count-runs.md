# Phase-step bench: count runs over the CPU share

The steps bench took 18.0, 19.7 and 27.0 CPU minutes at tt, ss_hot and ff_cold in the
clean-clone CI run of 6cb3d1c, against a share of 8 a corner. Every ngspice run of that
bench at tt was timed (the nominal run and seeds 0 to 5 of the steps.py of a6304a9,
schematic, on the shared machine, folder `build/steps-cpu/base_tt`):

| part | runs | CPU | time points | CPU a point |
|---|---|---|---|---|
| nominal BAND, GAIN, FLL and PG count | 13 | 2.12 min | 9,048 | 14.0 ms |
| lock code, DCO counts (pg_dco.sp) | 1.7 a seed | 0.26 min a seed | 635 a run | 14.8 ms |
| TRIM, PG counts (pg_free.sp) | 2.8 a seed | 0.49 min a seed | 635 a run | 16.2 ms |
| locked runs of 11 periods (steps_lock.sp) | 1 a seed | 0.26 min a seed | 801 a run | 19.7 ms |
| locked runs of 29 periods | 1 in 6 seeds | 0.08 min a seed | 2,241 a run | 12.1 ms |

A seed took 0.87 to 1.25 CPU minutes, 1.08 on average. Every run is held by its maximum
step (4 ps in the counts, 3.125 ps in the locked run), so the CPU follows the simulated
time. Per simulated ns the decks cost 3.6 s (DCO count), 4.1 s (PG count) and 5.1 s
(locked), and the same run varied by up to a factor of 2.5 with the load of the machine.
Two of the nominal runs were run again because their length had been set for 4 GHz at
bands that run at 2 to 3 GHz, and half of the count runs' 10 periods were start-up.

## Changes

The DCO and the free-running PG (injection off, as in the logic's TRIM) are now counted in
one deck, `benches/steps_count.sp`, which holds the DCO, the PG with its output buffers and
the 20 fF loads. Each run gives both frequencies, so the FLL's counts also give the PG's
offset, and each TRIM count also gives the DCO at TRIM's fine code.

- A count skips 4 periods and measures 2, then stops one period later (7 periods against
  10). Over 2 periods the edge times give the frequency to about 0.01 %, while one count of
  the 512-count window is 0.195 % and a trim step at tt is 0.86 % (4.4 counts). Skipping 3
  periods left the PG 0.065 % fast. The DCO's period alternates by about 0.2 % beside the
  running PG, so an even number of periods is measured and only a change over 1 % counts
  as drift there (0.25 % for the PG).
- The nominal netlist is counted at band 0 and at the band that a period linear in the band
  predicts, at the nearest band, at GAIN's two probes and at two trim codes (6 runs against
  13). These give the band step in fine codes, a fine curve (period against code at four
  codes) and the trim step.
- Each seed counts once at the nominal lock code, with the PG at the nominal trim code.
  The fine curve, shifted to that count, gives the lock code, and the ratio of the two
  clocks with the trim step gives the trim code. TRIM then counts the predicted code and
  its neighbour, at the fine code where the FLL's last count was made if that lies within
  one count of the lock code (as the logic's TRIM counts where its FLL ends), and
  otherwise at the lock code, which its first count confirms. A seed whose lock code falls
  off the fine range is counted on the new band at the code the band step predicts.
- The locked run starts both ring supplies from the averages of the chosen code's count,
  and settled within its first 6 periods in every tt seed but one (moves of 0.09 to 0.11
  ps a period after 5).

The trim search still requires two counted adjacent codes that bracket the target, and its
choice equals the logic's binary search on a monotone curve (unit tests). The trim step
used for the predictions is the median of the adjacent codes counted so far.

A larger step was tried and not taken. The count deck at 4.5 and 5 ps ran the PG 0.05 and
0.09 % slow against 4 ps. The locked run at 4 ps gave step errors within 0.03 ps of 3.125
ps, but the PG's edge moved by up to 0.22 ps a period against the DCO's in a settled run,
next to the 0.25 ps limit of the settling test. `.options reltol=3e-3` did not change the
CPU. Setting the other PG phases at the start did not shorten the start-up.

## Result

At tt the bench trimmed and locked every seed: phase_steps 4.52 ps (seed 11), step sigma
1.67 ps, trim codes 10 to 27 (10 codes to spare below, 4 above), each seed's predicted
trim code equal to the chosen one but for seeds 0 and 15 (one code off), and 2 trim counts
a seed (`signoff sim` of steps at tt, schematic, folder `build/steps-cpu/final_tt`). It ran
42,641 time points against 82,284 in the CI folder of the earlier bench at ss_hot. The
printed 20.34 CPU minutes came from a machine under load, at 28.6 ms a point against
14 to 17 ms for the earlier bench's runs.

The first run at ss_hot stopped after the nominal steps with "the nominal fine curve is
not a rising period over two codes" (`build/steps-cpu/final_ss_hot`). The curve had
taken in the DCO counts of the two trim runs at fine 133. There the DCO ran 0.1 % faster
than at fine 128, because its frequency moves by up to 0.4 % with the trim code of the
PG beside it. The curve now takes only the runs at mid trim. ss_hot and ff_cold have not
been run with that fix.
