# Model bench operating points at ff_cold

The model bench stopped at ff_cold in its PG trim curve: ngspice exited with status 1 from
the session `trim_0`. Four of its ten points (band 8, fine 160) found no operating point
("timestep too small" at the initial time point, at the inner gate node of a kit BUFx2 code
driver), and when the last point of a session fails, ngspice in batch mode ends with "no
simulations run" and exits with 1. The bench took that as a failed session instead of a
point to run again. The DCO sessions at the same corner lost one or two points each to the
same stop and recovered them on the retry.

Two kit buffers alone show the cause. At ff (-40 C, 0.735 V) their operating point fails
with ngspice's default tolerances, converges with `abstol=1e-9`, and with `rshunt=1e12`
converges to a false solution that draws 14.6 mA from the supply. With `rshunt=1e11` it
converges to 0.8 nA, and at tt, ss_hot and ff at 25 C every setting converges. The same
`trim_0` deck, run again on its own with `rshunt=1e11`, solved all ten points, and the PG
periods of the points that had solved before agreed within 0.06 %.

Fix: the characterisation decks (`char_dco.sp`, `char_pg.sp`, `char_lock.sp`) use shunts
of 100 Gohm in place of 1 Tohm, and the bench accepts the exit status of 1 when the log
shows that the last point failed its operating point, so that point runs again like any
other.

The ISF decks of the model bench (`dco_isf.sp` and `pg_isf.sp`) had the same shunts. At
ff_cold every PG ISF run lost its first operating point and solved only with its rings
started the other way round. The same deck with the first start and shunts of 100 Gohm, run
on its own, solved its operating point by dynamic gmin stepping, so the ISF decks use 100 Gohm
too. The `.noise` decks keep 1 Tohm. With 100 Gohm the PG's `.noise` deck at tt failed every
stepping method at 9 of its bias points in the clean-clone run of commit 89ed0f5, where only
the transient operating point solved, which the bench does not accept for `.noise`. With
1 Tohm those decks had solved at tt, ss_hot and ff_cold.

In the clean-clone run of commit 347b68d the PG's `.noise` deck with 1 Tohm then failed at
ff_cold. Every stepping method and the transient operating point failed at some of its bias
points, so the model bench gave no figure there. Both sessions of that deck, rerun on their
own from the run's folder with 100 Gohm, solved all 32 bias points. Neither shunt solves the
deck at every corner, so a `.noise` session starts with 1 Tohm, and a bias point whose
node analysis fails starts again within the session with 100 Gohm, which then stays for the
following points (`noise-ff-cold-op-time.md`). Either shunt's own noise is far below that of
the devices.
