# Kick and bias point count of the noise budget

The noise budget reads each ring's ISF from charge kicks spread over one cycle and its noise
sources from `.noise` at bias points of the cycle. At 32 kicks and 32 bias points for both
rings, these runs took most of the model bench's CPU time (the DCO's ISF runs alone took
7.8 CPU minutes at tt, and one of the PG's six ISF runs 3.6), so the counts were measured
against each other before any was cut.

The comparison took the DCO's 32-kick ISF runs and its `.noise` at 32 bias points at tt
(band 4, fine 112, run folder `build/model-noise/tt-base`, schematic) and formed the DCO's
phase noise and its term of the jitter budget (loop at KP·K_D 0.083, lock range 9.91 %)
from the first 16 and 8 kicks, which the bit-reversed kick order spreads evenly over the
cycle, and from every second and fourth bias point. `model/noise/point_count.py` makes the
comparison from a model bench's run folder.

| kicks | bias points | DCO 1/f² coefficient | DCO jitter term |
|---|---|---|---|
| 32 | 32 | 1.841e5 Hz | 18.50 ps |
| 16 | 32 | −5.42 % | −2.74 % |
| 8 | 32 | −10.66 % | −5.47 % |
| 32 | 16 | +0.01 % | +0.01 % |
| 32 | 8 | +0.94 % | +0.47 % |

Fewer kicks miss the peaks of the ISF at the edges, so the DCO keeps 32 kicks. The bias
points sample a noise density that changes slowly over the cycle, so the DCO takes 16.

The same runs were read with the phase of each kick taken 1.5 cycles after it instead of
2.5 cycles, over half a cycle. The mean square of the phase steps moved by at most 0.5 %
(vring), so the kicks are now 3 cycles apart instead of 4.

The PG takes 8 kicks and 8 bias points. Its runs cost 5.3 CPU s a simulated ns against the
DCO's 2.3, and its noise reaches the output only above the injection's pole (the lock range,
9.91 % of 4 GHz at tt). Its term of the budget was 0.66 ps of 17.14 ps at tt and 0.20 ps of
7.77 ps at ss_hot (`build/model-noise/tt-1` and `ss_hot-2`), so even a PG term twice as large
would move the total by under 0.5 %. This count has not been compared with 32 kicks on the
PG.

Since only the first stage of each ring and its supply are kicked (`noise-kick-step.md`), the
PG's ISF takes three runs. At 32 kicks each would last 125 cycles instead of 43, about 31 ns
of the PG fixture at 5 to 6 CPU s a simulated ns at tt, so the ISF would take about 8 CPU
minutes instead of 2.6. Its `.noise` at 32 bias points would take about 10 CPU minutes
instead of 2.5, because every bias point runs nine node analyses of 2 CPU s each.
