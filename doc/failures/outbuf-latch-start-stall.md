# Output buffer bench stalled on a flop latch at start-up

The outbuf bench at tt (first cut, seed 13 of the mismatch loop) took 336 s for a 1.6 ns
transient, against 6 s for the other seeds. From 15 ps to 52 ps the time step sat at
1.5e-16 s. The two flops that load the tap started at the operating point with both
outputs of their set-reset latches at 0.31 V, the latch's metastable point, and the
transient crawled while they escaped from it. The other seeds escaped normally, so the
stall depends on the numerical noise of the run and not on the circuit.

Fix: every deck that holds a cicla_saff skips the operating point (`tran ... uic`) and
sets the latch nodes with `.ic` (q, qb, and the precharged sense nodes). An `.ic` with a
normal operating point is no fix, because the OSDI devices then give "singular matrix"
warnings during the operating point, which the bench support treats as fatal.
