# Transistor loop run started off frequency

The first loop bench run at tt that put the whole top level on transistors (one cycle in
reset, then eleven) counted right in every cycle, and the fine code moved the phase with
the right sign, but the phase error grew from −3 to +11 half steps over the run. The bench
took this as a failed sign check and printed `locked_cycles = 0`.

The per-cycle phase gained, corrected for the fine code, fell from 127.76 to about 126.98
TDC steps with a time constant near 6 ns and then held. The DCO therefore started about
0.6 % fast and slowed as the bias and the ring supply moved from the static operating
point to their running values. The fixed-code top-level run that fits the behavioural DCO
lasted only 24 periods (6 ns) and timed its last 12, so it measured the DCO early in the
same drift. The settling run then ended on a fine code about 0.6 % too slow for the settled
transistor DCO, and the transistor run spent its eleven cycles pulling in a frequency error
rather than holding lock.

The fixed-code run now lasts 120 periods (30 ns, five time constants), times its last 24,
and fails unless the two halves of those periods agree within 0.05 %. The closed-loop runs
hold the logic in reset for four reference cycles, so the bias has settled to within
about 0.05 % of its final frequency before the loop closes.
