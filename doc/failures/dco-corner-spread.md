# Band range and fine step out of reach with an unstarved ring

A first ring with an oversized header (nfin 10000, so no starving) ran 2.8 times faster
at ff_cold than at ss_hot at the same code, 100 fF per node (scratch run, ideal sources).
With that spread, a 5-bit linear bank that reaches 4.2 GHz at ss_hot and 1.9 GHz at
ff_cold needs band steps so large that a fine range of 1.25 band steps gives about
3.1 MHz per fine code at 4 GHz at ss_hot, against the 2.5 MHz budget.

The header now mirrors the bias diode at 440 times, l=60n nfin=880. At ff_cold it
saturates and holds the ring near 0.53 V, at ss_hot it sits near the edge of saturation,
and the spread at the slowest code falls to about 2.2. The dco bench then gives 2.46 MHz at
ss_hot with 23 % overlap. The cost is some header flicker noise at ff_cold.
