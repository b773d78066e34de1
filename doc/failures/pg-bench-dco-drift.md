# DCO block runs drifted for tens of ns

The first DCO runs of the start-up steps started from the operating point with the ring nodes
held by .ic. At tt, band 16, fine 128, the period rose from 475 ps to 484 ps over 30 ns and was
still rising. The frozen ring draws less current than the running one, so its supply starts
about 90 mV high; when the ring starts, the supply falls and kicks pbias through the
880-fin header, and pbias then recovers slowly through the 7 uA bias diode and its 300 fF
decoupling. A 4 ns run read the frequency 2 % high.

Fix: the decks start each ring supply at its running average (.ic on vring), taken from the
previous run of the same block and refined by a rerun when the period in the first half of
the record differs from the second half by more than 0.25 %. Started that way, the same run
settled to 485.0 ps within two periods.
