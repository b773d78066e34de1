# Closed-loop top level has no operating point at ff_cold

At ff_cold the loop bench's top-level runs failed in their operating point at both 3 ps and
2 ps steps. Gmin and source stepping failed, every node went to NaN, and the transient
operating point stopped with "timestep too small" at the initial time point. The same decks
found their operating point at tt and ss_hot.

The cause is the counter. With the counter cut out of the fixed-code deck, dynamic gmin
stepping found the operating point in 12 s, and with it in place every method failed. Two
parts of the counter have no defined state while no clock moves:

- Each toggle stage is a latch, and the solver can leave one at its balance point. The next
  stage then sees its clock (the carry) and its inverted clock (the bit) at mid-rail, so
  both of its transmission gates are half on and its own loop of master, slave, bit and
  carry is a ring of three inversions, which is balanced as well.
- The dynamic nodes of the TSPC flops (x and y of a flop that has evaluated, the output of a
  flop whose clock is low) are held only by the 1 GΩ shunt and leakage.

At tt, source stepping brings the counter up at zero, and at ff_cold it does not.

Fix: every top-level deck with the counter on transistors starts the counter at zero. Each
stage's slave is set high and its master low, except bit 0's master, which follows the
counted clock and is left free. The rings' start states hold the counted clock low and the
reference is low, so each floating node of a TSPC flop is set low, where the shunt leaves it
(`rise_n`, `enable1_n` and `enable`, and x and y of the two fall-path flops and the 24 hold
and output flops). This is the state that source stepping reaches at tt. No check or limit
changes.

The decks below were rerun on their own from the loop bench's files (schematic, band 8, fine 139,
trim 16 at ff_cold and band 4, fine 108, trim 16 at tt). Each time is ngspice's analysis time
for the operating point and one 2 ps step.

| deck | before | after |
|---|---|---|
| fixed codes, ff_cold | no operating point | dynamic gmin stepping, 30 s |
| closed loop with the fixed-code guess, ff_cold | no operating point | dynamic gmin stepping, 62 s |
| closed loop without a guess, ff_cold | no operating point | dynamic gmin stepping, 81 s |
| fixed codes, tt | source stepping, 69 s | dynamic gmin stepping, 25 s |
| closed loop with the fixed-code guess, tt | source stepping, 662 s | dynamic gmin stepping, 124 s |
| fixed codes, ss_hot (band 2, fine 128) | not rerun | dynamic gmin stepping, 38 s |

## Lock count of the settling run

With the start state, the first whole loop bench run at ff_cold passed the transistor checks
(spur −78.9 dBc, 3.37 mW, model agreement 0.17 %). Its settling run on behavioural blocks
held 30 cycles within one TDC step after settling for 79, which misses the 32 cycles of
lock_transistors, because the run logged only 110 cycles.

The 79 cycles are the loop's own response to R preset 24 TDC steps off. The real-number
model with the same fitted DCO and gain index settles after 77 cycles. The PI loop
overshoots to −9 half steps near cycle 34, and the integral path then needs about 45 cycles
to bring the error back within one TDC step. The K_D fitted at ff_cold (0.0368) lies in the lower part of the span of gain
index 10 (0.0356 to 0.0430), so the loop gain is 6 % below the table's centre. Moved across
that span in the model, the settling takes the number of cycles below. At tt the fitted K_D
(0.0504) lies in the upper part of index 11, and the settling run settles after 63 cycles.

| K_D in the model | settle cycles |
|---|---|
| 0.0356, lower edge of index 10 | 79 |
| 0.0368, the ff_cold fit | 77 |
| 0.0392, centre of index 10 | 73 |
| 0.0430, upper edge of index 10 | 68 |

Fix: the settling run logs 140 cycles instead of 110, so a loop that settles at the lower
edge of a gain span still holds about 60 cycles. The lock limit, the preset and the count
are unchanged. The settling run now holds 60 cycles at ff_cold (settled after 79) and 76 at
tt (settled after 63).

## Step of the top-level runs

At ff_cold the fixed-code run stops with "timestep too small" 44.86 ps in at a 5 ps step,
and the closed-loop run stops at the first reference edge (0.55 ns) at a 3 ps step. The
step is then cut down to 6e−24 s without a converged point. Both runs pass at 2 ps, which
the bench falls back to, and the closed-loop run then takes about 45 minutes of one core.

The named node, `xtop.vdd_ip`, is not the cause. With the 85 pF decap replaced by 1 fF the
fixed-code deck stops at the same time point, and it stops there as well with abstol 1e-10,
itl4 50 or Gear integration. With the behavioural counter it runs at 5 ps.

The stop falls on the counter's first clock edge, where `clk_b` falls at 0.13 V/ps and the
retiming and enable flops switch. Without the three retiming flops, or without the two
enable flops, the deck passes that edge, while without any single one of the five it stops
at the same point. This points to the edges on the counter's clock nets as a whole rather
than to one flop or a start state. A tighter truncation control (trtol 1, against
ngspice's 7) carries the fixed-code run past the first edge at 5 ps, but it stops at
1.76 ns, and the closed-loop run at 3 ps still stops at 0.551 ns. So trtol was left at its
default.

No change tried in the bench let the top level run on a coarser grid at ff_cold. The
counter's clock path would need slower edges there, as the DCO's clock buffer was given for
the same abort (see "DCO runs aborted on the counter clock edge").

## Results

Both runs below are `signoff sim` runs of bench loop on the schematic with the start state
and 140 settling cycles. At ff_cold the fixed-code run stopped at 5 ps and passed at 2 ps,
and the closed-loop run stopped at 3 ps and passed at 2 ps. The ff_cold run also tried
trtol 1 before each 2 ps run, which cost about 5 minutes that the bench no longer spends.
Wall times are from a machine shared with other runs.

| figure | tt | ff_cold |
|---|---|---|
| settle cycles, then locked cycles | 63, then 76 | 79, then 60 |
| count and P-advance errors | 0 and 0 | 0 and 0 |
| K_D measured (fitted) | 0.0499 (0.0504) | 0.0335 (0.0368) |
| reference spur at ph_out0 | −75.6 dBc | −70.2 dBc |
| supply power | 2.95 mW | 3.37 mW |
| model agreement | 0.81 % | 0.17 % |
| analysis time of the passing transistor run | 29 min at 3 ps | 45 min at 2 ps |
| wall time of the bench | 43 min | 74 min |
