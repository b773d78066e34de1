# Flop sampling point moved with its previous decision

In the first cut the NAND set-reset latch of cicla_saff hung directly on the sense nodes
sn and sp. The offset bench at tt (nominal, bisection of the clock time) found the flip
point at 174.85 ps when the latch started with q = 0 and at 173.37 ps when it started with
q = 1, a hysteresis of 1.5 ps. The stacked transistors of the latch load sn and sp with a
capacitance that depends on the stored state, so the previous decision tilts the next one.
In lock one flop sits at the bin edge by design, so this hysteresis acts as a dead zone.

Fix: each sense node drives an inverter, whose input load is the same on both sides at
every clock edge (both sense nodes are precharged high), and a NOR set-reset latch follows
the inverters. The TDC bench now searches the flip point with either state stored and
prints the difference: hysteresis_ps = 0.016 at tt, 0.016 at ss_hot and 0.016 at ff_cold
(schematic, `signoff sim CONFIG tdc --corner C`), at the 0.03 ps resolution of the search.
