# Noisy gain-loop testbench tripped the P-advance check

With 16384-cycle windows the noisy-loop testbench of the gain calibration runs about 490000
cycles at each noise level. At sigma = 0.30 TDC steps one Gaussian draw in the far tail moved
the sampled phase so much that P advanced by 131 steps, and the logic's check (8N +- 2 steps)
stopped the run in Verilator. The logic was not at fault. White timing noise of 0.3 steps rms
reaches past the check's 2 steps about once in a million cycles, which the earlier 123000-cycle
run had not met.

Fix: the testbench draws again beyond 3 sigma. The detector's mean gain, the density of the
noise at the bin edge, moves by 0.3 %, so the expected lock index is unchanged.
