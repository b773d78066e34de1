# DCO swap run without the PG's injection load

In the swap run with the DCO and bias on transistors and the phase generator behavioural
(tt, R preset 24 TDC steps off), the loop overshot to −19 half steps and the fine code
settled near 109, while the fit from the full top level put the DCO at 4 GHz at fine 90.
The behavioural PG reads inj_p and inj_n through a B-source, so the transistor DCO sees no
injection load in this run and runs about 0.75 % faster (19 fine codes of about 1.6 MHz)
than in the full top level. The loop still converges, on its integral path, which is slow
because the PI zero sits near 1.1 MHz.

The swap shows the DCO's own behaviour in the loop but not its frequency at the lock code.
A fix is to give the behavioural PG the gate capacitance of the injectors on inj_p and
inj_n, or to fit the behavioural DCO for this swap from a run with the behavioural PG.
