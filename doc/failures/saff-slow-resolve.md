# Flop resolves slowly at a tie, and a bypass pair made it worse

With the clock edge placed at the flop's flip point (offset bench, tt, nominal), the sense
nodes stalled at sn = 0.55 V and sp = 0.31 V for about 130 ps, until the next phase edge.
The phases swing rail to rail, so the input that lagged at the clock edge turns fully off
within 15 ps. Its side of the latch has started to fall but then has no path to ground,
and the cross-coupled devices settle into an intermediate state. The next phase edge turns
that input on again and completes the same decision.

A bypass pair (1 fin each, from sn and sp to the tail, gated by the opposite sense node)
cut the tie to 30 ps. It failed the mismatch run at tt: seed 1 decided 0 across the whole
150 ps search window. The bypass devices conduct from the first instant of the clock edge,
while the input devices act only once the precharged pair drains fall, so the bypass
pair's own mismatch outweighed the input.

Fix: the bypass pair was removed. The slow tie is kept, because a later phase edge ends
it well inside the 1 ns that the logic allows. The worst resolve time in the TDC bench
was 281 ps at ss_hot (two phase edges at 4 GHz); at 2 GHz the same two edges come after
about 500 ps.
