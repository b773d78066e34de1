# Model bench stopped at ff_cold on an unsettled DCO point

The model bench measures each DCO point after a fixed skip and checks that the mean period of
the later half of the record is within 0.2 % of the earlier half's. At ff_cold the slowest
points (band 31 at fine 255, band 30 at fine 128) drifted by 1.4 %, and by 0.9 % when rerun
three times as long, so the bench stopped and printed no model figure at that corner.

Cause: the deck starts the ring supply (vring, 4 pF behind the header) at 0.8 × vdd. At the
slowest band of ff_cold it settles near 0.519 V from 0.593 V, with a time constant near 5 ns,
because the ring draws little current there.

Fix: an unsettled point is rerun 16 times as long (a 16 ns skip). A rerun of the stopped deck
with that skip measured 1.7641 GHz with a drift of 0.058 %.
