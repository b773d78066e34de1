# Gated window started from a count of one

With the window cases shortened to a 1 ns reference and a warm-up of one cycle after a
0.3 ns delay, the first DCO window at ss_hot (band 0, fine 0, 4.37 GHz) read 5 against 4
edges, and the count just before the window opened was 1, so counter_window_flags read
1 (schematic, signoff sim of counter_window at ss_hot, run folder
build/counter_block/final_window_ss_hot). tt passed the same run.

The counter powers up with its two enable flops in whatever state the supply ramp leaves
them, and they take count_en only on edges of the counted clock. The DCO started at
0.14 ns, and clear fell at 0.39 ns after one clock edge, so the enable was still high at
the next edge (0.40 ns) and the count went to 1 at 0.51 ns, after the clear. In the
logic, BIAS runs 32 reference cycles with count_en low before the first window, so this
is a fault of the shortened bench, not of the counter.

Clear is now held for the first nanosecond (three edges of the slowest ring, the DCO's
band 0 at ss_hot), as the 4 ns warm-up had done before.
