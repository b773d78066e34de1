# Closed-loop top level stops at the first reference edge at ff_cold

The loop bench at ff_cold (schematic, run folder `build/loop2/ff_cold`) now runs its
fixed-code top level at a 3 ps step for 200 periods (33.8 s of CPU per simulated ns), where
the earlier bench stopped at 5 ps. The transistor run, carried on from that run's state at
band 8, fine 142, trim 17 with the logic in d_cosim, still stops with "timestep too small" at
3 ps and at 2.5 ps, and the bench falls back to 2 ps, about 45 s of CPU per simulated ns.

The 3 ps stop was repeated on its own from the transistor run's files, for 2 ns:

| deck change | result at 3 ps |
|---|---|
| none (abstol 1e-11) | stops at 0.5515 ns, step cut to 3.75e−24 s, 78 s of analysis |
| abstol 1e-10 | stops at 0.5515 ns, 82 s |
| reltol 1e-4 | stops at 0.5520 ns, 82 s |
| reference source edges of 60 ps in place of 20 ps | stops at 0.5765 ns, 85 s |

The stop falls on the first reference edge after the operating point (the source starts to rise
at 0.5 ns and the two kit buffers follow), where the TDC flops, the counter's retiming flops
and the logic's input bridge switch together. The fixed-code deck, which has no reference edge
and no bridges, passes the counter's clock edges at 3 ps with the same state, so the stop
belongs to the reference edge and what it clocks, not to the kit buffer's current tolerance or the solver's relative tolerance.

No fix is in place. The bench keeps 3 ps, 2.5 ps and 2 ps in turn and now keeps the log of each
stopped attempt beside the run's own (`transistor_3.0ps.log`). A slower source edge only moves the stop
later with the edge, so the next path to try is the edge that the kit buffers put on the
reference net of the top level, for example its wire load.
