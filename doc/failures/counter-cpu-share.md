# Counter sweep over its CPU share

The counter bench is given 5 CPU minutes a corner in CI, and the whole sweep does not
fit. At tt the bench took 45.3 CPU minutes (schematic, signoff sim of the counter bench
with the sweep and the DCO case, run folder build/counter_block/new_counter_tt). The
sweep of 256 positions on a reference of 4 output periods took 2340 s for 260 ns of
simulated time (9.0 s/ns, 397 time points a nanosecond), and the DCO case 413 s for
30 ns (13.8 s/ns at 7.6 GHz).

The deck holds only the counter, seven kit buffers and their sources, so the cost is
the counter's own 557 BSIM-CMG devices. A time point takes about 22 ms, 3.5 Newton
iterations of about 6 ms, nearly all of it in the device evaluation. The 3 ps maximum
step sets most of the time points (83 a period at 4 GHz). Probes of the same deck over
3 ns gave 20 % fewer iterations at 5 ps, and an abort at 6 ps and above, where the
solver stalls in the counter's first clock edges whatever the start (a supply ramp, a
dense grid of breakpoints over the first 2 ns, Gear integration). Saving only the
nodes that the bench reads took about 15 % off.

Each position needs its own reference cycle, and a cycle must be about 1 ns long, since
the rise copy and its tap chain take up to 600 ps at ss_hot before the output flops take
it on the reference's falling edge. 256 positions therefore need at least 256 ns, about
38 CPU minutes at 9 s/ns. The share of 5 minutes holds about 33 ns of this deck, which
is 32 positions. The sweep is kept whole, and the time stands as measured.
