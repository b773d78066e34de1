# Model noise sources stuck at one value

## Cause

The Gaussian draw was a package task with the generator state as an `inout`
argument. Verilator saw the module's state variable written by the task's copy-out
before any read in the same block and made it a local variable of that block,
cleared to zero on every call. The xorshift state then stayed at zero, every draw
returned the same value (8.65 sigma), and the DCO's noise turned into a constant
frequency offset that pulled the lock code from fine 99 to 204 within 60 us at
N = 16. The drift ended in a slip of 3 TDC steps that the P-advance assertion caught.

## Fix

The draw is now a function of the state alone, and each caller first moves its
state on with `random_state = next_state(next_state(random_state))`, so the state is
read before it is written and stays a module variable. A run with only the reference
noise on now shows a zero-mean offset sequence, and the lock code at N = 16 stays at
99.4 with every noise source on.
