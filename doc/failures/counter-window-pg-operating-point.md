# PG window case lost its operating point at ff_cold

After the PG's bias copy, diode and header were rebuilt from 32 repeated instances, the
PG window case of counter_window stopped in its operating point at ff_cold: dynamic gmin
stepping, true gmin stepping and source stepping all failed, the transient operating
point ended on "timestep too small", and the reruns at 2 and 1.5 ps failed the same way
(schematic, signoff sim of counter_window at ff_cold, run folder
build/counter_block/final2_window_ff_cold). tt and ss_hot solved the same deck. The case
held the four ring phases and the ring supply (xpg.x.vring) with `.ic`.

Held as a `.nodeset`, the ring supply let the operating point solve at ff_cold by dynamic
gmin stepping in 4 s. With every start value a `.nodeset`, the ring at tt then started
only after 0.9 ns, too late for the clear that flushes the counter's enable flops, so the
phases stay under `.ic` and only the supply is a `.nodeset`. The ring then starts at once
at tt and ff_cold, and the case passes at tt, ss_hot and ff_cold.
