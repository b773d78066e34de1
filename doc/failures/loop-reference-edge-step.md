# Closed-loop top level stops at reference edges above 3 ps

The loop bench's transistor run held a 3 ps maximum step at tt, and every one of its 41427
time points sat at that step with none rejected, so the truncation error would have allowed
longer steps. At 6 ps and 12 ps the same deck stopped with "Timestep too small" at the first
reference edge. The stop was taken apart on copies of the tt transistor deck of the
clean-clone CI run, carried on from the same saved state and run for 1.2 to 9 ns (schematic,
run folders `build/loopcpu/x/e*`):

| deck change | maximum step | result |
|---|---|---|
| none | 6 ps | stops at 0.565 ns, cause unrecorded |
| logic, bridges and holds replaced by DC sources at the held codes | 6 ps | stops at 0.565 ns, trouble with node xtop.vdd_ip |
| as above, `itl4=50` | 6 ps | stops at 0.565 ns, the same iterations |
| as above, `method=gear` | 6 ps | stops at 0.567 ns |
| as above, KLU | 6 ps | stops at 0.565 ns |
| as above, breakpoints every 3 ps from 0.50 to 0.62 ns | 6 ps | passes 0.565 ns, stops at 0.627 ns |
| as above, KLU | 4.5 ps | passes 1.2 ns |
| logic in d_cosim as in the bench, KLU | 4 ps | passes 9 ns, two register writes |

The stop does not come from the logic's bridges or its event scheduling, because the deck
without any XSPICE part stops at the same time point. It comes from the transistors that the
reference clocks. At 0.565 ns the TDC's clock rises while SAFF 3 and SAFF 7 sample ph_tdc3
and ph_tdc7 at their crossing, and the counter's retiming flops switch. A step that
reaches across the regeneration of those latches is accepted, and no shorter step (down to
1e-23 s) converges from the point it leaves. Gear integration, more Newton iterations and
KLU do not change this. ff_cold, whose latches regenerate faster, needs 2 ps.

Breakpoints can hold the step short around each edge only, but each breakpoint cuts the
integration order and the next step to a tenth, so 3 ps breakpoints cost about 4.5 time
points each. A window from 0.50 to 0.62 ns was not wide enough, and a window wide enough
would cost as many points as a uniform 4 ps step.

## Whole run at 4 ps

With the closed-loop and fixed-code runs at 4 ps first, the loop bench at tt (schematic, run
folder `build/loopcpu/tt1`, 88.7 CPU minutes) ran its fixed-code top level for 74.9 ns at
15.8 s of CPU per simulated ns, against 21.6 to 23.8 s at 3 ps. The transistor run then
stopped at 40.57 ns, the tenth reference edge, after 12.4 minutes of CPU, and the bench fell
back to 3 ps (58.9 minutes, 28.8 s per simulated ns on a loaded machine). A step that passes
the first edges can still reach across a regeneration at a later one, so the closed-loop run
cannot lead with a step above 3 ps at tt.

The fixed-code run at 4 ps also cost accuracy. The transistor run at 3 ps released at
4.001994 GHz, 1.99 MHz above N × 250 MHz, where the fine gain from the 4 ps run had
predicted +0.27 MHz, so the ring ran about 0.04 % faster at 3 ps. Carried on at the other
step, the DCO drifted −2.004 kHz/ns over the hold against the limit of 2, and the bench
printed `locked_cycles = 0`. The rest of the transistor run was sound:

| figure | 3 ps throughout (CI run of 6cb3d1c, 200 periods) | 4 ps fixed codes, 3 ps closed loop (`build/loopcpu/tt1`) |
|---|---|---|
| drift at release | −2.566 kHz/ns | −2.004 kHz/ns |
| offset at release | +0.41 MHz | +1.99 MHz |
| error at release | 6.54 steps | 9.64 steps |
| half, quarter time | 27.09, 43.70 ns | 25.81, 41.34 ns |
| undershoot | 0.091 | 0.145 |
| count, P-advance errors, sign | 0, 0, right | 0, 0, right |
| K_D measured | 0.0500 | 0.0507 |
| ref_spur | −64.4 dBc | −81.8 dBc |
| power | 3.01 mW | 3.01 mW |
| agreement | 1.98 % | 1.71 % |

The error at release differs because R is preset from the first phase word.

## Fix

Every top-level run keeps 3 ps first, then 2.5 and 2 ps, so that the fixed-code run measures
the DCO at the transistor run's step. Both top-level decks use KLU, which finds the
carried-on operating point in about 25 s of CPU at tt against about 78 s with the default
solver, at the same cost per transient iteration.
