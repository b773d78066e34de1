# Flop output valid too late at ss_hot

The hold check of the TDC bench at ss_hot (one 4 ns reference cycle, first cut of the
NOR latch) flagged bits 3 to 6: they were still between the rails 100 ps after the
clock edge. The output reached half the supply 65 ps and 90 % of it 108 ps after the
edge. The NOR latch pulled up through two stacked 2-fin pmos devices, behind 1-fin
inverters, into the output wire and a logic input.

Fix: the latch pmos devices went to 4 fins, its nmos devices and the two inverters to
2 fins. The same hold deck at ss_hot then gave 49 ps to half the supply and 73 ps to
90 %, and the TDC bench passes its hold check at every corner.
