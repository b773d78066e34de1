# Mismatch moved the PG and DCO past the trim range

In the steps bench at tt (N = 16, seeds 0 to 3 at 10 mV per device), the trim codes landed at
6, 23 and 11, and seed 3 failed: its DCO ran 6 % fast at the nominal lock code, the FLL moved
the fine code from 100 to 253, the replica slowed the PG by as much, and the PG stayed 7 %
slow at trim 31, so it never locked. The PG's header, its pbias copy and each trim unit were
single devices at about 3.5 uA a fin, where 10 mV moves the current by a quarter. The DCO's
header is one 880-fin device as well (its offset in seed 3 was +20 mV).

Fix in the PG: the pbias copy and the header are four repeated instances each, the two upper
trim units four and two, and the trim unit went from 3 to 4 fins to widen the range. With
these, seed 0 trimmed to 13, near the nominal 14. The DCO header's sensitivity is reported to
the DCO's owner, and the steps bench now repeats the band search for a sample whose FLL pins.
