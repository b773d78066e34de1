# ISF kicks left a third of the DCO cycle unmeasured

The first ISF runs placed 32 kicks, one every five cycles, from a period measured on a
separate 14-cycle run. At tt, band 4, fine 108, that run read 4.0015 GHz while the longer
kicked runs settled to 3.9945 GHz, because the period still rises by about 0.2 % over the
first hundred cycles as pbias recovers. The kicks slipped against the cycle by 0.009 of a
period each and covered only 0.92 to 0.60 of it, and the ISF between 0.60 and 0.92 was a
straight line drawn across the gap.

Fix: an unkicked run of the full length goes first, and each kick is placed on that run's
own edges at k/32 of its cycle. The kicked runs then compare with a second unkicked run that
carries the same zero-charge kick sources, so that every run steps through the same break
points. The kicks now fall within 0.0003 of a period of their targets at tt.
