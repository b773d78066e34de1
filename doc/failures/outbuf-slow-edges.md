# Output buffer edges too slow

The first cut of cicla_outbuf (input stage 2 x 2 fins, output stage 4 x 3 fins) gave
26 ps 20-80 % edges into 20 fF at tt (outbuf bench), against 15 ps required at ss_hot.
Both stages were too small: the output stage for the load and the input stage for the
output stage's gate.

Fix: a sizing sweep at ss_hot led to 2 x 6 fins in the input stage and 4 x 9 (n) and
4 x 12 (p) fins in the output stage, 12.7 ps at ss_hot. The device count stays at 14.
