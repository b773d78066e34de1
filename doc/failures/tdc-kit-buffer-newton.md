# TDC deck slowed by a kit buffer held low

The first TDC bench deck at tt needed 477 s for 1.9 ns of a 340-device circuit, about
19 Newton iterations at every time point where 3 are usual. Removing blocks one by one
showed the cause: the kit BUFx2_ASAP7_75t_L that drives the reference, whenever its input
is held at 0 V. Its netlist carries resistors of 0.03 ohm, and at the default current
tolerance (abstol = 1e-12 A) the iterations do not settle while the rest of the circuit
moves. A buffer with its input high, an INVx1 cell, or the buffer with its resistors
clamped to 1 ohm all converge normally.

Fix: the TDC, offset and output buffer decks set `.options abstol=1e-10`. The same
1.9 ns run then takes 24 s. Any deck that holds a static low bit behind a kit buffer
meets the same slowdown.
