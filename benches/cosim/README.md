# CICLA control in co-simulation

The loop logic (top module `cicla_ctrl`) runs inside ngspice as an XSPICE `d_cosim` instance. The library is built by Verilator through ngspice's `vlnggen` script, and `make cosim` writes it to `build/cosim/cicla_cosim.so`. The wrapper `cicla_cosim` packs every input into one logical vector `din` and every output into one logical vector `dout`.

The ngspice shim moves port bits with a 32-bit shift, so a port wider than 32 bits comes out garbled. Each logical vector is therefore split into two ports, `din = {din_high, din_low}` and `dout = {dout_high, dout_low}`. Both ports of a pair fall in Verilator's 32-bit class, which keeps them in declaration order, and the build checks that order in the generated headers. In the instance you list the nodes of `din` and then those of `dout`, each from its top bit down, exactly as if each were a single vector.

## Instance

Feed the inputs through an `adc_bridge` and read the outputs through a `dac_bridge`. Set every delay, because XSPICE bridges default to 1 ns.

```
.model ctrl d_cosim simulation="./cicla_cosim.so" delay=5p
.model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model dac dac_bridge out_low=0 out_high=0.7 t_rise=5p t_fall=5p
actrl [d58 d57 ... d0] [q45 q44 ... q0] ctrl
```

`tests/logic/cosim_smoke.sp` is a complete deck that you can start from.

## Input vector din

| bits | signal | notes |
|---|---|---|
| 58 | clk | reference clock, 250 MHz |
| 57 | rst_n | asynchronous reset, low active |
| 56:49 | tdc_q[7:0] | SAFF outputs, sampled on the falling edge of clk |
| 48:43 | cnt_a[5:0] | counter copy a, read on the rising edge |
| 42:37 | cnt_b[5:0] | counter copy b, read on the rising edge |
| 36:32 | n_div[4:0] | N, 8 to 16 |
| 31 | preset_en | 1 leaves reset straight into PHASE |
| 30:26 | preset_band[4:0] | band code in PHASE |
| 25:18 | preset_fine[7:0] | fine code at PHASE entry |
| 17:13 | preset_trim[4:0] | trim code in PHASE |
| 12:9 | preset_gain[3:0] | gain table index |
| 8:0 | preset_phase[8:0] | signed offset of R at PHASE entry, in TDC steps |

## Output vector dout

| bits | signal | notes |
|---|---|---|
| 45:41 | band[4:0] | |
| 40:33 | fine[7:0] | dithered by the sigma-delta |
| 32:28 | trim[4:0] | |
| 27 | inj_en | |
| 26 | sel_pg | 1 counts ck_pg |
| 25 | dco_en | |
| 24 | bias_en | |
| 23 | locked | |
| 22 | lock_lost | sticky until reset |
| 21:12 | phase_err[9:0] | e in half TDC steps, two's complement, 0 while no error is in use |
| 11:3 | phase_word[8:0] | P of the previous reference edge |
| 2:0 | state[2:0] | see the state table |

| state | code |
|---|---|
| BIAS | 0 |
| BAND | 1 |
| GAIN | 2 |
| FLL | 3 |
| TRIM | 4 |
| PHASE | 5 |
| LOCKED | 6 |
| FAIL | 7 |

While rst_n is low the code outputs, inj_en, sel_pg and state already show the values taken when reset is released: the preset codes in PHASE when preset_en = 1, otherwise band 16, fine 128 and trim 16 in BIAS. Releasing reset therefore never steps the oscillator or switches the counter clock. dco_en and bias_en are 1 throughout.

## Timing

The SAFF outputs for reference edge n are sampled on the falling edge after it, and the counter copies are read on rising edge n + 1. The fine code computed from that sample is applied from rising edge n + 1, so the loop has one reference cycle of latency. R is preset on the first rising edge in PHASE, from the first sample taken after reset.

The preset inputs are read once, at the first rising edge after reset, while n_div is read in every cycle and must be held steady. To start the loop, hold rst_n low for at least one reference cycle with the presets applied, then release it between a falling and a rising edge of clk.

## Gain index

The gain table and the rule that picks its index from a measured oscillator gain are given in the comment block of `rtl/cicla_gain_table.sv`. With K_D = 8 × (fine step) / 250 MHz, the index is round(ln(K_D / 0.006) / ln(1.2063)), limited to 0 to 15.

## Run log

The wrapper prints one line per reference cycle into ngspice's output, so with `ngspice -b -o LOG` the lines land in LOG. The Verilator context is freed by the shim after setup, and file output through it aborts ngspice, so the log cannot go to a file of its own. A header line starting with `# ctrl columns:` comes first. Each data line starts with `ctrl` and is printed mid-cycle, after the rising edge at which the logic used the sample of reference edge n.

| column | content |
|---|---|
| cycle | n, counted from 0 at the first rising edge after reset release |
| state | state code after the edge |
| P | phase word of reference edge n |
| R | reference phase that P was compared with |
| e | error from P and R, 0 when the filter did not run |
| fine | fine code applied from this edge |
| fine_level | filter output, 8.8 fixed point, printed as a decimal |
| band, trim | codes after the edge |
| locked, lock_lost | flags after the edge |
| bubble | 1 when the TDC sample was not a clean code |

The cycle count restarts at 0 after every reset. When reset is released between a falling and a rising edge, the first line shows a TDC sample taken while reset was still low, and its P means nothing.

## Assertions

The library is built with `--no-assert`, because a failed assertion would stop the whole ngspice run. The check that P advances by 8·N ± 2 in every locked cycle therefore runs in the unit testbenches, and a loop bench takes the same check from the P column of the log.
