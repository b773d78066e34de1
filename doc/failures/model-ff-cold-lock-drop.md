# Model loses lock at ff_cold

The model bench at ff_cold characterised every block, ran the cold start for every N (worst
lock time 5.18 us) and then stopped in the jitter transfer at N = 14 with "lock dropped at
0.50 MHz". At N = 13 the lock detector had dropped lock 164 times during the gain
calibration, and the lock gain index stayed at its entry value 60 for most of the 2 ms. At
N = 8 to 13 the calibration settled at indices 112 to 121, with bandwidths of 7.97 to
12.35 MHz and phase margins of 63.5 degrees or more (`signoff sim` of bench model at
ff_cold, model on the parameters measured there).

The cause is the DCO's noise. The noise budget measured 12.6 ps of DCO phase noise per
reference cycle at ff_cold, which is the bias noise that the header mirrors into the ring
(doc/failures/dco-bias-noise.md). Against a TDC step of 31.25 ps, the phase error then
leaves the lock window within a few bandwidth periods. The sign-based gain calibration
also reads a smaller correlation under this noise and raises the gain, which is the
bandwidth error of finding R1 of the design review table.

With the calibration that correlates e itself, the model on the same ff_cold parameters
settled at 6.20 to 7.04 MHz over N = 8 to 12, and N = 13 to 16 lost lock repeatedly after
LOCKED entered at index 60, so their calibration never settled (`run_model.py transfer` on
the parameters of that model bench run).

The fix is the DCO's: the header-gate filter with its start circuit brings the DCO term to
an estimated 1.4 ps at tt and is not adopted yet. Until then the model bench runs the
transfer at every N and gives the cold start's lock time. It gives no bandwidth or phase
margin when an N drops lock, since both are the worst over N, and no jitter when N = 16
drops it, so those rows fail at ff_cold and stand in `signoff/pending`.

## Runs that drop lock

A transfer now stops its run at the first loss of lock in a measured window and raises
"lock dropped at F MHz" with the cycle and the sign of the modulation, and it prints how
often lock dropped before the calibration was frozen. With the test parameters and the DCO
noise raised to the 12.6 ps per reference cycle of ff_cold, lock dropped 267 times at
N = 13 and 417 times at N = 16 during the calibration, and both runs stopped in the first
window at 0.5 MHz, 10.1 CPU seconds for the two (`run_model.py --run transfer --n 13 16`).
`run_model.py --run transfer` goes on past an N that drops lock and then gives no worst
bandwidth or phase margin.

A `signoff sim` of bench model at ff_cold on the schematic ran every N to its end in 1.76 CPU
minutes of model runs: worst lock time 5.124 us, N = 8 to 12 measured (bandwidth 4.71 to
6.67 MHz, phase margin 62.4 degrees or more, N = 12 after one loss of lock during the
calibration), and N = 13, 14, 15 and 16 stopped at 0.5 MHz after 97, 149, 262 and 275
losses of lock during the calibration. The bench then gave no bandwidth, phase margin or
jitter, as above.
