# A longer step and closer kicks moved the ring supply's ISF

The ISF runs are held by their 2 ps maximum step (16,043 time points for 31.3 ns on the
DCO's p1 run at tt), so a 4 ps step and kicks two cycles apart instead of three were tried
to halve and then cut by a further third the noise part of the model bench. Both were
checked against the bench's own ISF at tt (`build/model-cpu/tt-base`, schematic, band 4,
fine 104) before any run was cut.

| step | kicks | run after the last kick | p1 mean square | vring mean square | vring mean |
|---|---|---|---|---|---|
| 2 ps | 3 cycles apart (bench) | 24 cycles | 26.80 (rad/pC)² | 16.17 (rad/pC)² | 4.01 rad/pC |
| 2 ps | 2 cycles apart, 1.5 at least | 10 cycles | −1.7 % | −8.3 % | 3.85 rad/pC |
| 4 ps | 2 cycles apart, 1.5 at least | 10 cycles | −5.0 % | −15.7 % | 3.69 rad/pC |

The runs are in `build/model-cpu/scratch/st2` and `st4`. Both changes were dropped, since the
DCO's term follows the supply's ISF and would have moved by 4 to 8 %. The 4 ps step alone
took about half of the loss, and it also moved the unkicked ring's frequency by 0.05 %.

## Cause

A kick on the ring supply moves its voltage, which then relaxes over several cycles through
the header, so the phase keeps moving after the read window of its kick has closed. The
supply's ISF is nearly flat at 4 rad/pC over the cycle. Each step is read as the difference
of two windows, so a tail that one window misses is taken up by the next, and only the tails
still running when the run ends are lost. The closer kicks were tried together with a run
that ended 10 cycles after the last kick instead of 24, which lost more of them. Re-reading
the bench's own waves with a settle of 1 cycle and windows cut to the closer spacing moved
the supply's mean square by only +0.3 %.

The same tails show at the last kick of each run, whose window reaches to the end of the run
and takes the tails of the kicks before it. The DCO's supply ISF reads 5.2 rad/pC at 15/16
of the cycle against 3.7 to 4.1 elsewhere. Cutting the bench's run from 1.15 to 1.05 times
the cycles it needs (from the bench's waves) lowered that point to 4.8 and the DCO's term by
1.1 %, so the run length stays as it was. The PG's term moved by 0.13 %. The supply's ISF
therefore depends on the length of the run after the last kick, and a run that reads the
supply's tails in full would give a larger DCO term than the bench does now.

## What was kept

The ring nodes of each ring after the first are no longer kicked. They take the first
stage's ISF shifted by the delay of their own waveform in the unkicked run, found by the
least squared difference of the two waveforms over four cycles. With the bench's own
`.noise` densities, this moved the DCO's term from 19.0993 to 19.1000 ps and the PG's from
0.6252 to 0.6251 ps (loop at KP·K_D 0.083, lock range 10.18 %), because the bias noise that
enters through the ring supply sets both terms. The shifted ISFs differ from the measured
ones by 10 to 11 % rms on the DCO and 4 to 7 % on the PG, about the scatter that the kicks'
irregular phases leave at 16 and 8 points.
