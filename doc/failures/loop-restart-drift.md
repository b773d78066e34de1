# Transistor loop run released while the DCO still drifted

The transistor run of the loop bench must start in PHASE with the DCO drifting by at most
2 kHz/ns at 4 GHz, so that the type-II loop's ramp error stays under 0.1 TDC step. The
fixed-code top level at tt (band 4, fine 96, trim 17, 120 periods from its operating point,
schematic, run folder `build/loopbench/baseline_tt`) showed how far that is from the start:

| time after the operating point | DCO frequency |
|---|---|
| 0 to 2 ns | 4.0913 GHz |
| 10 to 12 ns | 4.0016 GHz |
| 20 to 22 ns | 3.9919 GHz |
| 28 to 30 ns | 3.9901 GHz |

The DCO's ring supply (`xtop.xdco.vring`, 4 pF) starts at 0.592 V in the operating point, with
the rings held still, and runs at about 0.554 V. The frequency settles with a time constant of
about 5.6 ns and still drifted by about −130 kHz/ns after 30 ns, so a run that closes the loop
after a few cycles of reset sits on a frequency ramp of 65 times the limit. Reaching 2 kHz/ns
takes about 55 ns from the operating point, some 14 minutes of CPU at the top level's rate.

Fix: the runs on transistors carry on from each other. Each writes every node voltage at its
end (`wrnodev`), and the next starts from them by `.ic`, except the code nets and their
buffers, which it drives itself. A carried-on closed-loop run at tt reproduced every node of
the saved state within 1 mV in its operating point. The fixed-code run from the operating
point lasts 100 periods, the runs at the candidate lock codes 100 periods each, and the
transistor run's six cycles of register writes end the hold, so 70 to 95 ns pass before
PHASE. The bench fits the drift over the last 16 ns before PHASE and prints it. At tt, after
two code runs, it gave +0.11 kHz/ns (run folder `build/loopbench/tt1`).

## Time step of the code runs

A carried-on closed-loop run at tt with a 5 ps step stopped with "timestep too small" at the
first reference edge (0.5675 ns), where the TDC flops and the counter's retiming flops switch.
It runs at 3 ps. A carried-on run at the same code, 3 ps, ran 3.4 MHz (0.085 %) faster than
the 5 ps fixed-code run had ended, although its operating point matched the saved state. The
runs that choose the lock code therefore use the transistor run's 3 ps step, so that the code
chosen is the one at which the transistor run itself is nearest N × 250 MHz.
