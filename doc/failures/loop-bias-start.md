# Top level started with its bias far from its point

The first start of the top level at fixed codes (tt, band 4, fine 106) skipped the
operating point with `uic`, as the counter and TDC benches do. The DCO then ran at
2.7 GHz after 1 ns and was still 1 % slow after 56 ns. Under `uic` every node without an
initial condition starts at 0 V, and the internal drain nodes of the transistor models
cannot be given one (`.ic` reports them as non-existent). Their first step moves the
charge under the large header gates, which kicked pbias from 0.284 V to 0.408 V even when
every external node started from the voltages of a settled run. The bias recovers through
the DCO's 300 fF pbias decoupling with a time constant of about 15 ns.

The top-level decks now solve the operating point, with the ring and TDC start states
held by `.ic`, a 1 Gohm shunt on every node (`.option rshunt=1e9`) for the TSPC counter's
floating nodes, and the closed-loop runs' guess (`.nodeset`) taken from the end of the
fixed-code run. Holding the ring supplies at a guess as well made the operating point
fail outright at fine 96, so they are left to it. The DCO then starts within 0.5 % of its
running frequency and drifts by about 0.1 % a nanosecond at first, as the bias recovers
from the rings' start. The fixed-code run checks that drift over its last periods, and
the transistor run's sign check fits it as a trend.
