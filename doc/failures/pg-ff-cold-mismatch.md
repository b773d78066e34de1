# Mismatch at ff_cold beyond the trim range

In the steps bench at ff_cold (N = 16, 10 mV per device), seed 13's DCO ran at 4.59 GHz at
the nominal lock code (band 8, fine 141), 15 % fast. The band search moved it to band 11,
fine 40, where the replica put the PG, and the PG stayed 4.4 % below the DCO at trim 31, so
TRIM ended at an end code and the logic would fail the calibration. In seed 14 the PG itself
ran 13 % fast at trim 16 and trimmed to 3. Both headers mirror the bias diode at about 3.5 uA
a fin, in weak inversion at -40 C, where 10 mV on one device moves the header current by about
a third. The replica follows the DCO's codes, not its offset, so the trim has to absorb the
DCO's mismatch as well as its own.

Not fixed in this cut. The PG's pbias copy and header are already four instances each. The
offset has to shrink in both headers (more repeated instances, or a higher current density
than the bias diode's), or the trim range has to grow past +-15 %, which takes the largest
trim step over 1.5 %.
