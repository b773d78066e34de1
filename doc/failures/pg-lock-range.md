# PG lock range short of 4 %

With injectors of 12 fins (l=40n, pmos and nmos on each side of stage 0), the PG locked to the
DCO at tt, N = 16, band 4, fine 106, from -3.3 % to +4.2 % of free-running detuning, and did
not lock at -4.7 % (trim 7: the PG ran at 251.0 ps against the DCO's 250.2 ps after 20
periods). The lock range budget is +-4 %.

Fix: injectors of 16 fins. They load the DCO's stage-2 outputs by about 2 fF more than two
kit INVx1 cells would, which reads the DCO 0.2 % slow, so the DCO deck of the start-up steps
carries a real phase generator as its injection load.
