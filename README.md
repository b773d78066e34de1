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
              │        └────► counter (TSPC, 11 bits, gated window, two copies) ◄┘
              │                      │ cnt[10:0] cnt_a[5:0] cnt_b[5:0]
              └──────────────────────┴──► calibration, phase detector, PI filter, sigma-delta,
                                          lock detect, registers
                                          ──► band, fine, trim, inj_en, sel_pg, count_en
```

## Results

Every figure below comes from the schematic (no block of this IP is drawn on ASAP7), at
1× wire loads, from the named bench in `signoff run signoff/cicla.toml` of the clean-clone
`.ci/run` of commit 2011d46 with an empty `HOME`, which took 103 minutes on 8 cores of a
machine two to three times slower per core than that of earlier runs. It ended in SIGNOFF
OPEN: every row it failed is in `signoff/pending`. It gave the same figures as the clean-clone
run of 5dd6ffd, which ran the same circuits, benches and logic on one flow thread. The commit
after 2011d46 changes documents and the pending list only, and has not been through a whole
run. The closed loop at each corner is the split run that the specification allows. A settling run with behavioural oscillators, buffers,
TDC and counter fitted to block runs at that corner settles from 24 TDC steps off and holds
lock. The whole top level on transistors then carries on from the settling run's codes and
phase, with the logic preset on six boot edges before the first reference edge, holds 10
reference cycles in lock, and takes a 12-step phase step through the phase-step register (7 and
5 a cycle apart) with 8 more cycles. The model figures come from the real-number model on the
parameters that the model bench measured on the schematic at the corner, and the jitter and
the DCO's phase noise are estimates from ISF and `.noise`. The loop bandwidth and phase margin
are measured with a 1 ps reference phase modulation.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| range_low | ≤ 2 GHz | 1.27 | 0.82 | 1.76 | dco |
| range_high | ≥ 4 GHz | 6.15 | 4.39 | 7.61 | dco |
| band_overlap | ≥ 10 % | 23.2 | 24.2 | 23.5 | dco |
| pg_trim | ≤ 1.5 % | 0.448 | 0.34 | 0.564 | pg |
| phase_steps | ≤ 7.8 ps | 4.58 | 4.86 | no figure | steps |
| lock_transistors_typical | ≥ 32 cycles | 76.0 | (tt only) | (tt only) | loop |
| lock_transistors | ≥ 32 cycles | 76.0 | no figure | 66.0 | loop |
| ref_spur | ≤ -35 dBc | -60.5 | no figure | -78.1 | loop |
| power | ≤ 32 mW | 3.09 | (tt only) | (tt only) | loop |
| model_agreement | ≤ 20 % | 0.0864 | no figure | 2.31 | loop |
| lock_time | ≤ 10 us | 6.07 | 6.06 | 6.06 | model |
| jitter | ≤ 5 ps | 1.09 | 1.23 | 1.73 | model |
| loop_bandwidth | 4 to 6 MHz | 5.67 | 7.5 | 6.1 | model |
| phase_margin | ≥ 55 deg | 64.0 | 60.4 | 65.7 | model |
| logic_bench | ≤ 0 failures | 0 | (tt only) | (tt only) | logic |
| logic_reset | ≤ 0 bits | 0 | (tt only) | (tt only) | logic |
| flow_setup_slack | ≥ 0 ns | 0.229 | (tt only) | (tt only) | flow |
| flow_hold_slack | ≥ 0 ns | 0.0178 | (tt only) | (tt only) | flow |
| flow_route_violations | ≤ 0 violations | 0 | (tt only) | (tt only) | flow |
| counter_slips | ≤ 0 slips | 0 | 0 | 0 | counter |
| counter_dco_count | ≤ 0 windows | 0 | 0 | 0 | counter |
| pg_fine_boundary | ≤ 0.1 % | 0.0462 | 0.0736 | 0.0431 | pg |
| counter_window | ≤ 1 counts | 0 | 0 | no figure | counter_window |
| counter_window_flags | ≤ 0 windows | 0 | 0 | no figure | counter_window |
| counter_window_capacity | ≥ 64 cycles | 83.5 | 117 | no figure | counter_window |
| pg_trim_step | ≤ 1.5 % | 1.16 | 0.895 | 1.36 | pg |
| pg_trim_backward | ≤ 0 steps | 0 | 0 | 0 | pg |
| pg_fine_toggle | ≤ 1 ps | 0.488 | 0.301 | 0.578 | pg |
| dco_gate_leak | ≤ 0.1 % | 0.0798 | 0.061 | 0.0526 | dco |
| dco_phase_noise | ≤ -88 dBc/Hz | -90.4 | -91.6 | -83.7 | model |

Rows that are not met, and every part not built yet, are listed in `signoff/pending` with their
figure or the reason. The main ones are these:

- At ss_hot the transistor run held its 10 lock cycles and corrected the phase step with the
  right sign, but after the step the two count copies disagreed by one count as the TDC moved
  from code 5 to code 7, so P read 8 steps high and the bench stops with no loop figure there
  (`doc/failures/loop-ss-hot-copy-boundary-slip.md`). tt and ff_cold run clean.
- The loop bandwidth is met at tt but not at ss_hot or ff_cold after four recorded attempts at
  the gain calibration (`doc/failures/gain-calibration-lag.md`). With the quiet DCO its
  correlation mostly sees the loop's own limit cycle.
- At ff_cold the phase-step bench gives no figure, because 4 of its 16 mismatch seeds find no
  operating point in a count run and one does not settle. The 11 that lock give 6.92 ps. The
  PG's spread against the DCO over the seeds is 3.54 % σ at tt and 7.16 % at ff_cold against
  3 %, mostly from the PG's bias copy and header.
- The DCO's L(1 MHz) at 4 GHz misses −88 dBc/Hz at ff_cold (−83.7), set by the thermal noise of
  the header filter's resistor. The jitter is met at every corner.
- The whole signoff run takes about 289 CPU minutes against its budget of 200.

## Control logic

The logic (`rtl/`, top module `cicla_ctrl`) runs on the reference clock. After reset it holds
the DCO at band 16, fine 128 and trim 16 until you set CONTROL.enable. It then calibrates
itself and closes the loop through these states:

| state | code | what it does |
|---|---|---|
| BIAS | 0 | BIAS_CYCLES reference cycles (a parameter of `cicla_ctrl`, 260) for the bias and the DCO's header gate to settle through the closed filter bypass, counter on the DCO |
| BAND | 1 | binary search of the band code at fine 128, one window per trial, then the nearer of the two bracketing bands |
| GAIN | 2 | fine preset by interpolation to the target, then two windows each at codes 192 apart; their count difference selects the acquisition gains |
| FLL | 3 | the fine code moved by the count error of two windows |
| TRIM | 4 | injection off, counter on the PG, binary search of the trim code against the target count |
| PHASE | 5 | injection on, R preset, PI loop with sigma-delta at the acquisition gains |
| LOCKED | 6 | entered after 64 cycles with abs(e) ≤ 3 at a quarter of the acquisition gains; the background loop-gain calibration then settles within about 1 ms |
| FAIL | 7 | calibration failed after one automatic retry; the codes stay where they were |

bias_fast is high from reset through BIAS, BAND, GAIN, FLL and TRIM, and in FAIL, so the DCO's
header filter is bypassed while the calibration counts. It falls on entering PHASE, and from then
on the header gate sees the bias only through the filter's 30 to 50 kHz corner. BIAS_CYCLES is
checked at elaboration against the 10-bit wait counter (1 to 1024).

A counting window lasts M = round(512/N) reference cycles and its target is N·M DCO or PG
edges. The logic raises count_en for M cycles, reads the frozen count two cycles after the
window closes, clears the counter in the next cycle and starts the next window one cycle
later. The two cycles after a change of sel_pg are discarded.

Loss of lock (abs(e) > 9 for 4 cycles, or the fine code at an end for 16 cycles) sets the
sticky lock_lost flag. With CONTROL.auto_relock set the logic restarts at BAND, otherwise it
returns to PHASE at the acquisition gains. A reference that stops freezes the logic with the
DCO at its last code, and the logic cannot detect this.

A write to PHASE_STEP moves R by −7 to +7 TDC steps at the next rising edge, which shifts all
eight outputs against the reference by that many bins. A larger value is refused, R is left
alone and the sticky step_error bit is set (cleared by CONTROL.clear_flags), because eight steps
are a whole period and a larger kick can pull the PG out of injection lock. In LOCKED a step
larger than the loss-of-lock limit returns the logic to PHASE at the acquisition gains without
setting lock_lost.

In LOCKED, with CONTROL.gain_cal set, the logic calibrates the loop gain in the background. It
adds a known pseudo-random dither at the sigma-delta's input and correlates e, clipped to
±7 half steps, with the dither of lags 2 to 5 over windows of 16384 cycles. The lock gain
index moves by 8, 4 or 1 toward a window sum of 3444. After its second turn the index moves
by single steps over windows of 65536 cycles, and three single steps the same way bring back
the short windows until the next turn.

To start the PLL, write N and then CONTROL = 0x000B (enable, auto_relock, gain_cal). To start
in PHASE from known codes instead, write PRESET_CODES, PRESET_TRIM and PRESET_PHASE, then
CONTROL with preset set and enable clear (the outputs take the preset codes with injection
on), then set enable. The co-simulation wrapper in `benches/cosim/` makes exactly these writes
after reset, and the loop bench holds the fixed-code run's codes on the analog nets until the
wrapper reports them done.

### Ports

| port | direction | bits | description |
|---|---|---|---|
| clk | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc_q | in | 8 | SAFF outputs, sampled on the falling edge of clk |
| cnt_a, cnt_b | in | 6 each | free-running count copies (PHASE, LOCKED) |
| cnt | in | 11 | frozen count of the gated window |
| cnt_ovf | in | 1 | sticky overflow of the window count, read as too fast |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | synchronous register write |
| band, fine, trim | out | 5, 8, 5 | oscillator codes |
| inj_en | out | 1 | injection of the DCO into the PG |
| sel_pg | out | 1 | counter clock: 0 counts ck_dco, 1 counts the PG's phase 0 |
| count_en, count_clear | out | 1 each | window gate and asynchronous clear of the counter |
| dco_en, bias_en | out | 1 each | oscillator and bias enables, tied high |
| bias_fast | out | 1 | closes the bypass of the DCO's header filter, high until PHASE |
| locked, lock_lost, fail | out | 1 each | status (lock_lost is sticky) |
| reg_rdata | out | 16 | read data of reg_addr, combinational |
| phase_err, phase_word, state | out | 10 (signed), 9, 3 | e, P and the state, for logs |

### Registers

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | [0] enable, [1] auto_relock, [2] preset, [3] gain_cal, [4] clear_flags (write 1, reads 0) | 0x000A |
| 0x1 | N | rw | [4:0] N; a write outside 8 to 16 is refused, N is kept, n_error is set and lock is held; a new valid N while enabled restarts at BAND | 16 |
| 0x2 | PRESET_CODES | rw | [4:0] band, [12:5] fine | band 16, fine 128 |
| 0x3 | PRESET_TRIM | rw | [4:0] trim, [8:5] acquisition gain index | trim 16, index 0 |
| 0x4 | PRESET_PHASE | rw | [8:0] R offset in TDC steps | 0 |
| 0x5 | STATUS | ro | [2:0] state, [3] locked, [4] lock_lost, [5] fail, [8:6] cause, [9] n_error, [10] retried, [11] step_error | |
| 0x6 | CODES | ro | [4:0] band, [12:5] fine | |
| 0x7 | GAINS | ro | [4:0] trim, [8:5] acquisition gain index, [15:9] lock gain index (lock gains are the acquisition gains × 2^((index − 100)/20), from 1/32 at 0 to 2.55 at 127, entered at 60) | |
| 0x8 | KDCO | ro | [15:0] signed count difference of the GAIN windows, codes 192 apart | |
| 0x9 | PHASE_STEP | rw | [4:0] phase step in TDC steps, two's complement, −7 to +7; reads the last accepted step | 0 |

The cause codes in STATUS are:

| cause | meaning |
|---|---|
| 0 | no failure |
| 1 | the band search ran off an end and the end band at its end fine code still misses N·M |
| 2 | the fine code is pinned at an end after FLL (a gap between bands) |
| 3 | TRIM ended at an end code with the PG count more than 1.5 % off |
| 4 | K_DCO lies outside the gain table |

## Model and noise budget

The real-number model (`model/`) wraps the unchanged `cicla_ctrl` in SystemVerilog models of
the DCO, the PG, the TDC, the counter and the reference, and runs in Verilator. Its DCO takes
the tuning measured at the corner, its PG the measured trim curve, replica ratio and injection
lock range, its TDC the measured bin edges, and its noise seeded Gaussian phase increments sized
from the noise budget. Assertions check for unknown outputs after reset, codes in range, P
advancing by 8·N ± 2 in every locked cycle, no loss of lock in a steady lock, and lock within
10 µs.

The `model` bench characterises the blocks on transistors at its corner in the order that the
cold start needs (the DCO's tuning, the PG's trim curve and replica, then the locked runs that
give the PG's lock range and the TDC's bin edges) and writes `model_params.json` into its run
folder. It then runs a cold start for every N with the noise sources at zero. If any N does
not lock, the bench stops there and fails, with no lock time, jitter, bandwidth or phase
margin, because none of them means anything for a loop that does not lock. Otherwise it runs
the noise budget, repeats the cold starts with the measured noise (lock_time is the worse of
the two) and measures the jitter transfer. The transfer is measured in lock with the noise
sources on, after 2 ms of gain calibration that is then frozen, with a 1 ps sinusoidal
reference phase modulation at twelve frequencies from 0.5 to 20 MHz. Each N is one model run
that splits in two after the calibration is frozen, one branch for each sign of the
modulation. The bench also prints the DCO's free-running L(1 MHz) at 4 GHz (row
`dco_phase_noise`).

The noise budget (`model/noise_budget.py`) is an estimate, because ngspice has no periodic
noise analysis and its devices are silent in transient. It takes each oscillator's impulse
sensitivity function from small charge kicks on the first stage and the ring supply (the
other stages take the first stage's ISF shifted by their delay) and the device noise from
`.noise` at bias points of the cycle (16 for the DCO, 8 for the PG), and forms L(f) with the
cyclostationary formula. `.noise` runs one point a decade from 10 kHz to 1 GHz and each
device's own density is used at each offset, so the bias noise behind the DCO's header filter
falls with the filter's corner. The fixtures hold bias_fast low, so the filter is in place.
The PG's kick and bias-point counts have not been compared with 32
(`doc/failures/noise-point-count.md`). The reference is assumed to have a flat floor of
−150 dBc/Hz at 250 MHz. The TDC and fine-code quantization comes from the model's own limit
cycle in lock, not from a white-noise formula. Each source is shaped by the loop's transfer
and integrated from 10 kHz to 100 MHz at 4 GHz. `doc/phase_noise.png` shows the sources at
tt, drawn by `model/plot_phase_noise.py` from a model bench run on the schematic.

The `logic` bench closes the loops around the model on test parameters written for it
(`tests/cases/logic/`), with cases for every N, targets at band edges, each of the four causes
of FAIL (with the band search and the trim run off either end), the smallest K_DCO at eight starting phases of the count, refused and changed N, phase
jumps with auto-relock on and off, a relock after a preset start, and the gain calibration from both ends of its range with
white and with accumulating noise, and accepted and refused phase steps of both signs in
PHASE and LOCKED. It also runs the Icarus reset test. To run the model on
its own, use `make model-cold`, `make model-transfer` and `make logic-bench`.

## Running it

You need the tools that `.ci/run` checks for (ngspice, Verilator, Icarus, Yosys, the
`signoff` command and the ASAP7 kit under `PDK_ROOT`). Start with `make`, which builds the
model and runs its cold start at N = 16 on the test parameters in a few seconds. It prints
each state that the logic passes with its first cycle and length, and writes the lock plot
`build/cold_start_n16.png`. The other commands are:

| command | what it does | time on 8 cores |
|---|---|---|
| `make` | the model's cold start at N = 16 and tt, its states and its lock plot | under 1 min |
| `make setup` | creates the Python environment and builds the logic for co-simulation and the model | 1 min |
| `make test` | the unit tests of the measurements and bench helpers, the start-up steps against `cicla_ctrl` in Icarus, and the logic tests | 2 min |
| `make loop` | the closed-loop bench at tt, and `doc/plots/lock_transient.png` | about 30 min |
| `make flow` | the OpenROAD flow of `cicla_ctrl` on ASAP7 LVT at 4 ns, slow and fast corners (`doc/flow.md`); `make flow-bench` runs it as the signoff bench does | about 30 min |
| `make trim-sweep` | the PG's trim curve over all 32 codes on the steps bench's 16 mismatch seeds at ff_cold (`doc/trim_sweep.md`) | about 40 min |
| `make counter-sweep` | the counter sweep of 256 positions at every corner (`doc/sweeps.md`) | about 60 min |
| `make check` | setup, test, then `signoff run` on every configuration in `signoff/`, and `signoff/pending` | 55 min (103 min on a machine two to three times slower per core) |

`.ci/run` installs the Debian packages that the build uses, calls `make check`, and prints
its wall time last. signoff starts the benches eight at a time. Every bench except the loop
bench runs at a lower priority, because the loop bench's transistor run at ff_cold is the
longest single run and sets the wall time on a large machine.

Every bench prints its own CPU time at the end, its ngspice and Verilator runs included.
The whole signoff run is budgeted at 200 CPU minutes, so that CI ends within 120 minutes on
a machine with two cores (CICLA architecture, CI time). The present benches take more than
that, and `ci_time` in `signoff/pending` holds the gap, with one row for each bench over its
share. The CPU minutes of each bench at each corner in the clean-clone runs of commit 5dd6ffd
(sum 288.7, against 200) and of commit 2011d46 on a machine two to three times slower per core
(sum 654.0, with the flow on four threads); the logic fault's rerun of the logic bench took
under a minute more in each:

| bench | tt 5dd6ffd | ss_hot 5dd6ffd | ff_cold 5dd6ffd | tt 2011d46 | ss_hot 2011d46 | ff_cold 2011d46 |
|---|---|---|---|---|---|---|
| dco | 4.8 | 5.5 | 6.0 | 10.0 | 10.8 | 11.2 |
| pg | 9.6 | 9.5 | 11.7 | 18.2 | 19.2 | 24.0 |
| steps | 19.2 | 15.5 | 26.7 | 37.9 | 29.9 | 61.2 |
| counter | 6.3 | 5.3 | 10.9 | 16.8 | 14.7 | 25.1 |
| counter_window | 1.0 | 1.1 | 2.3 | 3.1 | 3.0 | 6.8 |
| model | 14.4 | 13.3 | 14.4 | 32.4 | 31.7 | 38.1 |
| loop | 27.6 | 26.9 | 28.5 | 58.2 | 55.9 | 63.7 |
| logic | 0.2 |  |  | 0.4 |  |  |
| flow | 28.3 |  |  | 81.9 |  |  |

signoff starts the benches eight at a time. In the clean-clone run of 9c46ba3 it started them
in the order of the first row that reads each one's figures: dco, pg, steps, loop, model,
logic, flow, counter and counter_window, so on 8 cores the flow waits for earlier runs to
end. The flow runs on four threads, so that it ends inside its 60-minute time-out on a
machine two to three times slower per core (`doc/failures/flow-timeout-slow-host.md`). The
threads shorten its wall time, while its share counts CPU time.

Long sweeps outside CI are listed in
`doc/sweeps.md`.

Design runs outside CI are make targets: `make loop-swaps` closes the loop at tt with one
transistor block at a time (`doc/loop_swaps.md`), and `make loop-whole` settles and holds the
whole loop on transistors in one run at tt.

`make crossings` runs the shortest bench of each block (dco, pg and counter_window) once at
each of the four crossings of the corner ranges that tt, ss_hot and ff_cold leave out: slow
and cold, fast and hot at low supply, and slow and fast transistors against low and high
passives. `make crossings-ss_cold` runs one crossing, and `make crossing-steps` adds the
phase-step bench. The crossings are defined in `signoff/crossings/cicla_crossings.toml`, outside
`signoff/` so that CI does not run them, and their results are in `doc/crossing_runs.md`.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs and does not
contain. `signoff run signoff/cicla.toml` runs every bench at tt, ss_hot and ff_cold and holds
each figure to the specification's limits, which are copied unchanged into
`signoff/cicla.limits.toml`. Only a last line of SIGNOFF PASS is signed off. While items stand
in `signoff/pending` the verdict is SIGNOFF OPEN, which is not a sign-off.

The fault check plants each patch of `tests/faults/` in a copy of the project and requires the
row it names to fail there. `logic_copy_correction.patch` drops the one-count correction of the
counter copy that the phase detector takes for TDC codes 6 and 7, and the logic bench must
fail on it (it fails 51 of the bench's checks). The three circuit and wire-load faults are not
built yet.

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top level `cicla_top.sp` with its supply network |
| `rtl/` | the control logic in SystemVerilog, top module `cicla_ctrl` |
| `model/` | the real-number model, its runner, the logic bench and the noise budget |
| `benches/` | ngspice decks and the bench scripts, the behavioural blocks and the co-simulation wrapper |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, logic testbenches |
| `doc/` | the review table, design notes, failure notes and plots |
