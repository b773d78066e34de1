# Skipping the first Newton try moved the PG's noise operating point

Every node analysis of a `.noise` session solves its operating point by dynamic gmin
stepping after the plain Newton try fails, 112 times in the DCO's session and 72 in the PG's
at tt. The option `noopiter`, which goes straight to gmin stepping, was tried to save the
failed tries. On the first two bias points of the PG at tt it saved 14 % of the session's
CPU time and gave the same densities to 2e-7.

In the whole model bench at tt (`build/model-cpu/tt-rot`, schematic) the PG's phase noise
came out at +26.8 dBc/Hz at 1 MHz instead of −66.3, with half of its white noise from the
devices of output buffer 6 (`n.xout6.ntapp`), and the model then locked at no N. The log of
that session warns of a singular matrix at bias points 3 and 4 on nodes that the session
without the option never names.

## Cause

The output buffer holds a latch, so the fixture's operating point has more than one
solution. Started by gmin stepping, the solver settled at two bias points on another one, on
which the devices of output buffer 6 are far noisier, most likely with its latch near
mid-rail. The two points that were compared first were not among them.

## Fix

The option was dropped from both `.noise` decks, and the sessions solve their operating
points as before.
