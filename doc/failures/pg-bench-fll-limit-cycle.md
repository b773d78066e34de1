# pg bench start-up stopped at ff_cold, N = 13

At ff_cold the pg bench's start-up sequence stopped at N = 13 with "FLL did not reach the
target in 8 counts", so the bench printed no pg figure at that corner.

Cause: the bench's FLL counted window after window until one read the target exactly, which
the logic never does. After the band search (band 12) and the gain step, the fine code moved
between 197 and 188, whose 39-cycle windows read 506 and 508 against the target 507. At
ff_cold and 3.25 GHz the fine step is about 0.75 MHz and one count is 6.4 MHz, so a step of
one count error moves the fine code by nine codes and jumps over fine 196, which reads 507.

Fix: the bench's FLL now runs as the FLL state of the logic. It counts two windows from the
preset, and after each one sets the fine code to fine + (error × kp × R(N) + 32768) / 65536,
rounded down, where kp comes from the gain table at the index that the measured gain gives
and R(N) is the logic's reciprocal of the window length. The code after the second step is
kept without a further window, a code at 0 or 255 ends in FAIL with cause PINNED, and PHASE
closes the remaining error. At N = 13 the FLL now ends at fine 197, next to the lock code
196.49. Note that the bench's gain step still counts at fine 96 and 160, whereas the logic
counts over 192 codes around its interpolated code, so the two can take neighbouring gain
table entries.

Because the count is truncated, the FLL can leave the DCO up to one count fast. At ff_cold,
N = 8, fine 58 read 511 although the DCO there is only 0.015 % slow, so the step of 12 codes
ended at fine 46, 11 codes from the lock code 57.12. The trim is then found at fine 46.

## Results

The figures come from `signoff sim` of the pg bench on the schematic at wire scale 1, one run
at each corner.

| Figure | ff_cold | tt | ss_hot | Limit |
|---|---|---|---|---|
| trim_error_pct, worst over N | 0.498 % (N = 8) | 0.376 % (N = 11) | 0.415 % (N = 9) | 1.5 % |
| fine_boundary_shift_pct | 0.0266 % | 0.0405 % | 0.0733 % | 0.1 % |
| detune_lock_pct, worst over N | 0.490 % (N = 8) | 0.371 % (N = 16) | 0.408 % (N = 9) | |
| codes_spare_low, codes_spare_high | 13, 15 | 16, 14 | 16, 13 | |
| dco_boundary_shift_pct | -0.0513 % | -0.0530 % | -0.0767 % | |

Every N from 8 to 16 reached TRIM at every corner. At tt and ss_hot the trim errors match the
figures from before the change (0.38 % and 0.41 %), and so does the ss_hot fine boundary
step (0.073 %).

## The logic's GAIN

The bench's GAIN now counts as the logic does: a probe at fine 128 ± 96 on the side of the
target, the preset interpolated from it with the logic's division, then two windows each at
codes 192 apart around the preset, shifted inside 0 to 255, and the gain index from their
difference. BAND and TRIM keep the nearer of the last kept and the last refused trial, with
the logic's ties and end checks. The same functions run on recorded counts in
`tests/test_startup_logic.py`, which feeds them and cicla_ctrl in Icarus the counts of this
case as the bench read them at ff_cold, N = 13, and requires the same band, preset, gain
index, fine and trim codes.
