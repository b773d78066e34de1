# Reference spur fit leaked a half-rate tone

The first reference spur measurement fitted the output edges with a cubic drift and sinusoids at the reference frequency and its harmonics only. A phase modulation at half the reference rate, which the sigma-delta dither of the fine code produces, then leaked into the reference tone through the drift polynomial. A 1.4 ps tone at 125 MHz alone read -66 dBc at 250 MHz, and beside a 3 ps half-rate tone a 1.4 ps reference tone read -35.39 dBc instead of -35.09 dBc. No corner or circuit was involved: the unit test `test_subharmonic_kept_apart` found it on synthetic edges at 4 GHz (`make test-measure`). The fit now holds every harmonic of half the reference rate below 0.45 of the edge rate, so `ref_spur_dbc` needs at least six reference periods of edges.
