# CICLA

CICLA is an all-digital PLL that clocks the eighth-rate samplers of a 16 to 32 Gb/s serial
receiver. It runs from a 250 MHz reference and gives eight phases at N × 250 MHz (N = 8 to 16,
2.0 to 4.0 GHz) on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to 125 °C. A three-stage
differential ring DCO, tuned by a 5-bit band bank and an 8-bit fine bank, injection-locks a
four-stage differential ring, the phase generator (PG). The PG's eight phases drive the
samplers through inverter buffers and are also the time base of the TDC, so the TDC step is
exactly one eighth of the output period. A digital PI loop at the reference rate closes the
loop on the TDC code and a cycle count. The design is pre-layout, on the kit's predictive
models.

```
 ref 250 MHz ─┬──────────────────────────────────► TDC (8 SAFF) ── tdc[7:0] ──┐
              │                                        ▲ ph_tdc[7:0]            │
              │   band[4:0]  fine[7:0]                  │                        ▼
 bias ─pbias──┼──► DCO (3 stages) ── inj_p/n ──► PG (4 stages, replica bank,    logic @ ref
      ─nbias──┼──────────────────────────────►   trim[4:0]) ── ph[7:0] ──► outbuf ×8 ──► 8 × 20 fF
              │        │ ck_dco                   │ ck_pg                        │
              │        └────► counter (TSPC, clock mux, two retimed copies) ◄───┘
              │                      │ cnt_a[5:0] cnt_b[5:0]
              └──────────────────────┴──► phase detector, PI filter, sigma-delta, lock detect
                                          ──► band, fine, trim, inj_en, sel_pg
```

## Results

Every figure below comes from the schematic (no block of this IP is drawn on ASAP7), at
1× wire loads, from the named bench in the `signoff run signoff/cicla.toml` of the CI run of
commit 0c4c58d. Separate `signoff sim signoff/cicla.toml BENCH --corner CORNER` runs of each
bench printed the same figures. The closed loop at each corner is the split run that the specification
allows, because one whole transistor run takes about two hours of CPU: a settling run with
behavioural oscillators, buffers, TDC and counter fitted to block runs at that corner, and a
short run of the whole top level on transistors that starts from the settled codes.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| lowest frequency of the band span | ≤ 2.0 GHz | 1.27 | 0.82 | 1.78 | dco |
| highest frequency of the band span | ≥ 4.0 GHz | 6.14 | 4.39 | 7.65 | dco |
| least overlap of adjacent bands | ≥ 10 % | 23.2 | 23.4 | 23.3 | dco |
| PG against DCO after trim, worst of N = 8 to 16 | ≤ 1.5 % | 0.38 | 0.41 | no figure (1) | pg |
| PG step between fine 159 and 160 (own row) | ≤ 0.1 % | 0.041 | 0.073 | no figure (1) | pg |
| worst phase step error, 16 mismatch seeds | ≤ 7.8 ps | 4.77 | 4.13 | no figure (2) | steps |
| slips of P, reference swept over two periods (own row) | 0 | 0 | 0 | 0 | counter |
| ck_dco count windows off by more than one (own row) | 0 | 0 | 0 | 0 | counter |
| locked cycles ending the closed-loop run | ≥ 32 | 46 | 36 | no figure (3) | loop |
| reference spur at 4 GHz | ≤ −35 dBc | −60.3 | −58.4 | no figure (3) | loop |
| power at 4 GHz | ≤ 32 mW | 2.94 | (tt only) | (tt only) | loop |
| lock time, jitter, bandwidth, phase margin, agreement | see the specification | not built | not built | not built | model |

(1) At ff_cold the pg bench's start-up sequence stops at N = 13, where its FLL does not reach
the target count within eight windows, so the bench prints no figure. (2) At ff_cold the
TRIM of mismatch seed 13 ends at code 31 with the PG 4.36 % slow, which the logic takes as
FAIL, so the bench gives no worst step. (3) At ff_cold the closed-loop transistor run finds
no operating point. All three stand in `signoff/pending`, and the notes in `doc/failures/`
give what is known of each.

The closed-loop figures at tt come from the split run: the settling run from R preset 24 TDC
steps off settled in 63 cycles and then held 46 cycles within one TDC step, and the eleven
cycles on transistors counted right in every cycle and corrected with the right sign
(measured K_D 0.057 ± 0.005 TDC steps per fine code and cycle, against 0.050 from the block
runs). The spur and the power come from the transistor run. `doc/plots/lock_transient.png`
shows both runs at tt.

Rows that are not met, and every part not built yet, are listed in `signoff/pending` with
their figure or the reason. The model rows (lock time, jitter, bandwidth, phase margin and
agreement), the logic bench and the OpenROAD flow are not built yet.

## Running it

You need the tools that `.ci/run` checks for (ngspice, Verilator, Icarus, Yosys, the
`signoff` command and the ASAP7 kit under `PDK_ROOT`). Two commands do everything on a fresh
machine:

| command | what it does | time on 8 cores |
|---|---|---|
| `make loop` | sets up the Python environment, builds the logic for co-simulation, runs the closed-loop bench at tt and writes `doc/plots/lock_transient.png` | 40 to 50 min |
| `make check` | sets up, runs the unit and logic tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` | 73 min |

`.ci/run` installs the Debian packages that the build uses and calls `make check`, and prints
its wall time last. On a clean clone of commit 0c4c58d with an empty `HOME` it passed in
73 minutes on 8 cores (SIGNOFF OPEN), while four design runs at the lowest priority shared
the machine. The limit is 120 minutes and the aim 30. The wall time of each bench in that
run, with up to eight sharing the cores:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| dco | 7 min | 9 min | 6 min |
| pg | 27 min | 24 min | 18 min (stops at N = 13) |
| steps | 29 min | 20 min | 55 min |
| counter | 39 min | 37 min | 43 min |
| loop | 54 min | 55 min | 47 min (stops at the transistor run) |

Design runs outside CI are make targets: `make loop-swaps` closes the loop at tt with one
transistor block at a time (`doc/loop_swaps.md`), and `make loop-whole` settles and holds the
whole loop on transistors in one run at tt.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs and does not
contain. `signoff run signoff/cicla.toml` runs every bench at tt, ss_hot and ff_cold and holds
each figure to the specification's limits, which are copied unchanged into
`signoff/cicla.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top level `cicla_top.sp` with its supply network |
| `rtl/` | the control logic in SystemVerilog, top module `cicla_ctrl` |
| `benches/` | ngspice decks and the bench scripts, the behavioural blocks and the co-simulation wrapper |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, logic testbenches |
| `doc/` | the review table, design notes, failure notes and plots |
