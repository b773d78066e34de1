# pg bench start-up stops at ff_cold, N = 13

At ff_cold the pg bench's start-up sequence stopped at N = 13 with "FLL did not reach the
target in 8 counts". After the band search (band 12) and the gain step, the FLL tried fine
188 and then moved between codes whose window counts sit on either side of the target 507.
At ff_cold and 3.25 GHz the fine step is about 0.75 MHz, while one count of a 39-cycle window
is 6.4 MHz, so one count spans about eight fine codes. A step of error / K_DCO codes then
jumps from one side of the target to the other, and an exact count of 507 is never read.
The bench therefore prints no pg figure at ff_cold.

The fix belongs with the FLL state of the logic, which the bench's start-up sequence
follows: end the FLL on a change of sign of the count error and keep the nearer code, and
rely on PHASE for the rest. Until then the pg rows at ff_cold stand in `signoff/pending`.
