# Operating point of the top level failed under KLU

With `.option klu`, a closed-loop run of the top level with the transistor TDC (tt,
8 cycles) printed "singular matrix" at three TDC nodes during gmin stepping before it
found an operating point. The bench support treats that line as fatal, so the run
failed though its cycles looked right. KLU had been tried for speed and saved about
15 % of the time. The top-level decks use the default solver.

The same warning came back under the default solver at the DCO clamp Nclamp2 when the
DCO's start state held inj_n at exactly 0 V: the clamp then has no bias on any terminal.
The ring start states now sit at 0.2 and 0.8 of vdd instead of the rails.
