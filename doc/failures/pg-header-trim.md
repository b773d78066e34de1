# PG trim on the header current saturates

A first phase generator copied the DCO stage and trimmed its pmos header current from nbias.
In scratch runs at tt (DCO exploration stage at 1/4 size, 18 fF a node, band and fine fixed),
doubling the header current raised the free-running frequency by only 3.6 %, and halving it
lowered it by 10 %. The DCO's header sits at the edge of triode, so the ring's current is set
mostly by its supply, not by the header's gate. A 5-bit current trim of 1.5 % steps could not
cover the spread that way.

Fix: the header keeps the DCO's bias (a local copy of pbias made from nbias), and the trim is a
binary current sink on the ring supply, mirrored from nbias. The sink pulls the ring supply
down almost linearly with its current, and the PG keeps the DCO's temperature behaviour: in
the same scratch runs, the PG against the DCO moved by 0.5 % from 25 to 75 C at every sink
setting.
