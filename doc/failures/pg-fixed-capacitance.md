# PG slow at the low bands against the DCO

The first cicla_pg was the DCO stage at 1/8 size with every capacitor at 3/32, so that each of
its four stages would be 3/4 of a DCO stage. At tt, mid trim and fine 128 the free-running PG
ran 34 % below the DCO at band 0, 16 % at band 16 and 10 % at band 31 (pg_free and pg_dco
decks through the calibrate module). The devices' own capacitance does not shrink with the 3/4
capacitor ratio, and the 1 fF wire on each phase net and the buffer input do not scale either,
so the fixed part of the PG's node capacitance was too large against its band bank.

Fix: devices at 1/4 of the DCO and every bank capacitor at 3/16, with a 1.76 fF fixed load in
place of the scaled 4.3 fF. The same runs then gave -2.7 % to -0.8 % at tt, -3.4 % to -0.5 %
at ss_hot and -4.6 % to +0.5 % at ff_cold over bands 0, 16 and 31.
