# DCO runs aborted on the counter clock edge

At ff_cold, runs of the DCO aborted with "Timestep too small ... trouble with node X",
where X was a quiet node (nbias, en, the gate of a kit buffer). The first case was a
scratch run at band 31 with a 10 ps maximum step; later the dco bench aborted in most of
its 64 sweep runs at ff_cold with a 5 ps step, and its start-up run at 55 ns. Every abort
sat on a rising edge of ck_dco, where the counter-input inverter of the bench switched
within one step into its 0.15 fF output load. Looser abstol, vntol, reltol, trtol, a
larger itl4, Gear integration and 1 Gohm shunts did not help, while a 2 ps step did.

The clock buffer now starts with an inverter on vring, the swing of its input, and ends
with an nfin 2 inverter instead of nfin 4. The bench loads the counter-input inverter with
1 fF for the counter's next gate. With both, every corner runs at a 5 ps step.
