# PG free-running spread over mismatch seeds

Over mismatch seeds at 10 mV per device the steps bench chose trim codes across most of the
32 codes, and at ff_cold one seed ran out of trim (`steps-ff-cold-trim-range.md`). The PG's
own spread was measured with a scratch deck: the PG running free with its eight output
buffers, injection off, at the corner's codes for N = 16 and trim 16, 16 seeds, each device of
cicla_pg given a delvtrand drawn as `sim.mismatch()` draws it, and the other blocks nominal.
All figures here are from the schematic.

| PG | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias copy, diode and header of 4 instances each | 4.48 % sigma (seed 12 at -14.0 %) | | |
| 32 instances each, unit sinks | 1.61 % sigma | | |
| the same with a fixed 3/4-unit sink (committed) | | 1.30 % sigma | 2.87 % sigma |

The codes were band 4, fine 96 at tt, band 0, fine 137 at ss_hot and band 8, fine 135 at
ff_cold.

## Which devices move the ring

The same draws applied to one group of devices at a time (seeds 8 to 15, tt, 4-instance PG)
gave these spreads:

| devices offset | sigma |
|---|---|
| bias copy and pbias diode (Nbn, Nbp) | 3.33 % |
| header (Nhead) | 2.08 % |
| trim sinks and switches | 0.78 % |
| ring, injectors, clock buffer, bank switches | 0.81 % |

The bias copy and header run near weak inversion, where 10 mV moves their current by about a
third, and the ring frequency follows that current. Averaging over more repeated instances is
the only remedy that keeps the header at the DCO header's current density, which the
temperature tracking needs.

## Fix

The bias copy (32 × 1 fin, 16 times the reference current), its pbias diode (32 × 1 fin) and
the header (28 × 9 and 4 × 10 fins, 292 in all as before) are repeated instances, and every
4-fin trim sink unit is its own instance (31 in all). The PG grew from 148 to 257 devices.

With only this change, mid trim missed the DCO at ff_cold:

| PG at trim 16 against the DCO | N = 8 | N = 12 | N = 16 |
|---|---|---|---|
| tt | -0.04 % | -0.79 % | -1.19 % |
| ss_hot | -1.63 % | -0.36 % | -0.49 % |
| ff_cold | +3.11 % | +1.55 % | -0.21 % |

A fixed sink of three 1-fin instances (3/4 of a trim unit) on the ring supply moves every
point by about -0.7 %, which centres the range:

| PG at trim 16 against the DCO | N = 8 | N = 12 | N = 16 |
|---|---|---|---|
| tt | -0.77 % | -1.50 % | -1.88 % |
| ss_hot | -2.27 % | -0.98 % | -1.09 % |
| ff_cold | +2.22 % | +0.69 % | -1.04 % |

The range is 4.5 % wide against the ±2.5 % window. It comes mostly from the band bank at
N = 8, where the PG gains about 3 % on the DCO from tt to ff_cold, so a larger shift cannot
widen the margin at both ends.

At trim 16 and N = 16 the PG draws 0.67 mW at tt, 0.52 mW at ss_hot and 0.78 mW at ff_cold,
against 6 mW.
