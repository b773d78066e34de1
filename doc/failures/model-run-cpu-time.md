# Model runs over their CPU share

The model bench's runs on the test parameters (`tests/cases/model/params_tt.json`, one
process at a time as the bench runs them) took 4.15 CPU minutes: 1.3 s for the cold starts,
241.3 s for the jitter transfer over N = 8 to 16 and 6.6 s for the limit cycle at N = 16.
The model's share of a corner is about 3 of the bench's 8 CPU minutes.

## Cause

Each N ran two model runs, one for each sign of the reference modulation, and each of them
simulated the cold start and the 2 ms of gain calibration again before the 510,000 measured
cycles, so half of every run was the same work done twice. Verilator compiled the model's
C++ at its default of -Os, and the model wrote its trace as text, which took numpy about 2 s
of CPU to read for each 20 MB file. A profile of the model showed no single hot spot: the
scheduling of its ten time points a reference cycle, the Adler integration of the PG and
the Gaussian draws each take a part.

## Fix

- The transfer is one model run that splits in two at the cycle after the calibration is
  frozen. The model forks there (`model/cicla_model_split.cpp`), the child runs the positive
  modulation to its end while the parent waits, and the parent then runs the negative one,
  so one process runs at a time and both branches start from the same state, noise
  generators included.
- The generated C++ is compiled at -O3 (`OPT_FAST`, `OPT_GLOBAL`), with `--x-assign fast`
  and `--x-initial fast`. The unknown-output check runs in Icarus, where it can bite.
- The log and trace are written in binary, every value a 64-bit real.

On the same parameters the runs now take 2.02 CPU minutes: 1.0 s for the cold starts,
115.2 s for the transfer and 4.9 s for the limit cycle. Every figure is unchanged: lock time
5.144 us, bandwidth 4.68 to 5.58 MHz (worst 5.58041 MHz), phase margin 73.151 degrees
(`run_model.py --run cold`, `--run transfer` and `--run limit` on the test parameters).
The logic bench went from 0.49 to 0.30 CPU minutes with ten more checks.
