# CICLA datasheet

CICLA is an all-digital PLL for the eighth-rate samplers of a 16 to 32 Gb/s serial receiver.
A three-stage ring DCO with capacitor banks injection-locks a four-stage ring, which gives
eight phases 45° apart at 2.0 to 4.0 GHz. A TDC on those phases closes a digital loop at the
250 MHz reference. The IP is designed on ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to
125 °C, and it is a pre-layout design on predictive models.

```
 ref 250 MHz ─┬──────────────────────────────────► TDC (8 SAFF) ── tdc[7:0] ──┐
              │                                        ▲ ph_tdc[7:0]            │
              │   band[4:0]  fine[7:0]                  │                        ▼
 bias ─pbias──┼──► DCO (3 stages) ── inj_p/n ──► PG (4 stages, replica bank,    cicla_ctrl @ ref
      ─nbias──┼──────────────────────────────►   trim[4:0]) ── ph[7:0] ──► outbuf ×8 ──► ph_out[7:0]
              │        │ ck_dco                   │ ck_pg                        │
              │        └────► counter (TSPC, 11 bits, gated window, two copies) ◄┘
              │                      │ cnt[10:0] cnt_a[5:0] cnt_b[5:0]
              └──────────────────────┴──► calibration, phase detector, PI filter, sigma-delta,
                                          lock detect, registers
                                          ──► band, fine, trim, inj_en, sel_pg, count_en
```

The IP has two parts. The analog top level `cicla_top` (`circuits/cicla_top.sp`) holds the
bias, the DCO, the PG, the eight output buffers, the TDC and the counter behind a 0.5 Ω supply
path with 100 pF of decoupling. The control logic `cicla_ctrl` (`rtl/`) runs on the reference
and drives the analog codes through kit buffers on the IP's own rail.

## Pins of the analog top level

| pin | type | direction | level | description |
|---|---|---|---|---|
| vdd | supply | in | 0.7 V ±5 % | IP supply, reaches the blocks through 0.5 Ω |
| vss | ground | in | 0 V | |
| ref | clock | in | CMOS, 0 to vdd | 250 MHz reference; samples the TDC and retimes the count copies |
| band[4:0] | digital | in | CMOS | band code of the DCO and the PG's replica bank; a higher code is slower |
| fine[7:0] | digital | in | CMOS | fine code of the DCO and the PG's replica bank; a higher code is slower |
| trim[4:0] | digital | in | CMOS | PG free-running trim |
| inj_en | digital | in | CMOS | injection of the DCO into the PG |
| sel_pg | digital | in | CMOS | counter clock: low counts ck_dco, high counts the PG's phase 0 |
| en | digital | in | CMOS | bias and oscillator enable |
| bias_fast | digital | in | CMOS | closes the bypass of the DCO's header filter; high from reset until PHASE |
| count_en, clear | digital | in | CMOS | gated-window enable and clear of the counter |
| ph_out[7:0] | clock | out | CMOS, 0 to vdd | eight phases at N × 250 MHz, 45° apart, each for a 20 fF sampler load |
| tdc[7:0] | digital | out | CMOS | SAFF decisions of the reference edge against the eight phases |
| cnt_a[5:0], cnt_b[5:0] | digital | out | CMOS | two copies of the free-running count's low bits, retimed to the reference |
| cnt[10:0], ovf | digital | out | CMOS | frozen count of the gated window and its sticky overflow |

Every digital input enters through an ASAP7 BUFx2 cell on the IP rail. The logic's outputs
of the same names drive them directly.

## Logic interface

The logic's ports, its registers and its cause codes are given in the README (Control logic).
To start the PLL you write N (8 to 16) and then CONTROL = 0x000B (enable, auto_relock,
gain_cal). The logic then runs these states:

| state | reference cycles | what it does |
|---|---|---|
| BIAS | 260 | bias start with the header filter bypassed, DCO at band 16, fine 128, trim 16, counter on the DCO |
| BAND | 6 × (M + 4) at most | binary search of the band at fine 128, then the nearer of the two bracketing bands |
| GAIN | about 2 × (2M + 4) | fine preset by interpolation, two windows each at codes 192 apart; K_DCO selects the acquisition gains |
| FLL | 2 × (M + 4) | the fine code moved by the count error of two windows |
| TRIM | 6 × (M + 4) at most | injection off, counter on the PG, 5-bit search of the trim code |
| PHASE | up to 250 | injection on, PI loop with sigma-delta at the acquisition gains |
| LOCKED | from 64 | lock asserted after 64 cycles with abs(e) ≤ 3; background loop-gain calibration |

A window is M = round(512/N) reference cycles and its target count is N·M. Loss of lock sets
a sticky flag and, with auto_relock set, restarts at BAND. A failed calibration ends in FAIL
with a cause code after one retry. A write of N outside 8 to 16 is refused and sets a sticky
error bit. A write to PHASE_STEP (0x9) moves the outputs against the reference by −7 to +7
TDC steps, and a larger value is refused and sets the sticky step_error bit (STATUS bit 11).
A TDC decision reaches the fine code two reference cycles after its sampling edge.

## DCO header filter

The DCO's header gate sits behind a 233 kΩ, 18 pF low-pass (38 kHz at tt, 28.7 kHz at ss_hot
and 52.5 kHz at ff_cold), so the bias devices' noise reaches the ring only far inside the loop
bandwidth. While bias_fast is high, a transmission gate bypasses the resistor and the 70 µA
bias charges the capacitor. From a 20 ns supply ramp the gate is within 1 mV of its final
level after 372 ns at tt, 517 ns at ss_hot and 216 ns at ff_cold (dco bench, schematic,
commit da4cdd0), so BIAS lasts 260 reference cycles. When bias_fast falls, the gate's leakage
through the resistor slows the DCO by 0.080 % at tt, 0.061 % at ss_hot and 0.053 % at
ff_cold, which the loop tracks. The state with en low and bias_fast low, in which the gate
relaxes to vdd through the resistor, has not been simulated.

## Parameters

Each parameter is the specification's row, with its least, typical (tt) and largest figure
over the corners it applies to (tt, ss_hot and ff_cold), from the schematic at 1× wire loads,
and the bench that printed it. A row with no figure at a corner says so.

<!-- parameter table: begin -->
<!-- generated by benches/margins.py; do not edit -->

- 1x: the clean-clone CI run of 2011d46, schematic, 1x wire loads

| parameter | min | typ | max | unit | limit | bench |
|---|---|---|---|---|---|---|
| range_low | 0.82 | 1.27 | 1.76 | GHz | ≤ 2 | dco |
| range_high | 4.39 | 6.15 | 7.61 | GHz | ≥ 4 | dco |
| band_overlap | 23.2 | 23.2 | 24.2 | % | ≥ 10 | dco |
| pg_trim | 0.34 | 0.448 | 0.564 | % | ≤ 1.5 | pg |
| phase_steps | 4.58 | 4.58 | 4.86 (no figure at ff_cold) | ps | ≤ 7.8 | steps |
| lock_transistors_typical | 76 | 76 | 76 | cycles | ≥ 32 | loop |
| lock_transistors | 66 | 76 | 76 (no figure at ss_hot) | cycles | ≥ 32 | loop |
| ref_spur | -78.1 | -60.5 | -60.5 (no figure at ss_hot) | dBc | ≤ -35 | loop |
| power | 3.09 | 3.09 | 3.09 | mW | ≤ 32 | loop |
| model_agreement | 0.0864 | 0.0864 | 2.31 (no figure at ss_hot) | % | ≤ 20 | loop |
| lock_time | 6.06 | 6.07 | 6.07 | us | ≤ 10 | model |
| jitter | 1.09 | 1.09 | 1.73 | ps | ≤ 5 | model |
| loop_bandwidth | 5.67 | 5.67 | 7.5 | MHz | 4 to 6 | model |
| phase_margin | 60.4 | 64 | 65.7 | deg | ≥ 55 | model |
| logic_bench | 0 | 0 | 0 | failures | ≤ 0 | logic |
| logic_reset | 0 | 0 | 0 | bits | ≤ 0 | logic |
| flow_setup_slack | 0.229 | 0.229 | 0.229 | ns | ≥ 0 | flow |
| flow_hold_slack | 0.0178 | 0.0178 | 0.0178 | ns | ≥ 0 | flow |
| flow_route_violations | 0 | 0 | 0 | violations | ≤ 0 | flow |
| counter_slips | 0 | 0 | 0 | slips | ≤ 0 | counter |
| counter_dco_count | 0 | 0 | 0 | windows | ≤ 0 | counter |
| pg_fine_boundary | 0.0431 | 0.0462 | 0.0736 | % | ≤ 0.1 | pg |
| counter_window | 0 | 0 | 0 (no figure at ff_cold) | counts | ≤ 1 | counter_window |
| counter_window_flags | 0 | 0 | 0 (no figure at ff_cold) | windows | ≤ 0 | counter_window |
| counter_window_capacity | 83.5 | 83.5 | 117 (no figure at ff_cold) | cycles | ≥ 64 | counter_window |
| pg_trim_step | 0.895 | 1.16 | 1.36 | % | ≤ 1.5 | pg |
| pg_trim_backward | 0 | 0 | 0 | steps | ≤ 0 | pg |
| pg_fine_toggle | 0.301 | 0.488 | 0.578 | ps | ≤ 1 | pg |
| dco_gate_leak | 0.0526 | 0.0798 | 0.0798 | % | ≤ 0.1 | dco |
| dco_phase_noise | -91.6 | -90.4 | -83.7 | dBc/Hz | ≤ -88 | model |
<!-- parameter table: end -->

## Margins

Each figure below is the worst that the row's bench printed at the corner, from the
schematic, and each margin is the distance from the worst figure over the corners to the
nearer limit, in the row's unit, positive where the row is met. On ASAP7 nothing analog is
drawn, so the wire loads of the architecture stand in for layout: 0.15 fF on each local net,
1 fF between blocks, 5 fF on the reference and 20 fF on each output. The 2× columns come from
the same configuration with every wire load doubled (`make wire-2`), which has not been run
yet, so the table holds the 1× run alone. Rows that are not met,
and rows with no figure, stand in `signoff/pending` with their reason.

<!-- margin table: begin -->
<!-- generated by benches/margins.py; do not edit -->

- 1x: the clean-clone CI run of 2011d46, schematic, 1x wire loads

| row | limit | unit | tt 1x | ss_hot 1x | ff_cold 1x | margin 1x |
|---|---|---|---|---|---|---|
| range_low | ≤ 2 | GHz | 1.27 | 0.82 | 1.76 | 0.238 |
| range_high | ≥ 4 | GHz | 6.15 | 4.39 | 7.61 | 0.39 |
| band_overlap | ≥ 10 | % | 23.2 | 24.2 | 23.5 | 13.2 |
| pg_trim | ≤ 1.5 | % | 0.448 | 0.34 | 0.564 | 0.936 |
| phase_steps | ≤ 7.8 | ps | 4.58 | 4.86 | no figure | 2.94 (corners with a figure) |
| lock_transistors_typical | ≥ 32 | cycles | 76 | (not judged) | (not judged) | 44 |
| lock_transistors | ≥ 32 | cycles | 76 | no figure | 66 | 34 (corners with a figure) |
| ref_spur | ≤ -35 | dBc | -60.5 | no figure | -78.1 | 25.5 (corners with a figure) |
| power | ≤ 32 | mW | 3.09 | (not judged) | (not judged) | 28.9 |
| model_agreement | ≤ 20 | % | 0.0864 | no figure | 2.31 | 17.7 (corners with a figure) |
| lock_time | ≤ 10 | us | 6.07 | 6.06 | 6.06 | 3.93 |
| jitter | ≤ 5 | ps | 1.09 | 1.23 | 1.73 | 3.27 |
| loop_bandwidth | 4 to 6 | MHz | 5.67 | 7.5 | 6.1 | -1.5 |
| phase_margin | ≥ 55 | deg | 64 | 60.4 | 65.7 | 5.43 |
| logic_bench | ≤ 0 | failures | 0 | (not judged) | (not judged) | 0 |
| logic_reset | ≤ 0 | bits | 0 | (not judged) | (not judged) | 0 |
| flow_setup_slack | ≥ 0 | ns | 0.229 | (not judged) | (not judged) | 0.229 |
| flow_hold_slack | ≥ 0 | ns | 0.0178 | (not judged) | (not judged) | 0.0178 |
| flow_route_violations | ≤ 0 | violations | 0 | (not judged) | (not judged) | 0 |
| counter_slips | ≤ 0 | slips | 0 | 0 | 0 | 0 |
| counter_dco_count | ≤ 0 | windows | 0 | 0 | 0 | 0 |
| pg_fine_boundary | ≤ 0.1 | % | 0.0462 | 0.0736 | 0.0431 | 0.0264 |
| counter_window | ≤ 1 | counts | 0 | 0 | no figure | 1 (corners with a figure) |
| counter_window_flags | ≤ 0 | windows | 0 | 0 | no figure | 0 (corners with a figure) |
| counter_window_capacity | ≥ 64 | cycles | 83.5 | 117 | no figure | 19.5 (corners with a figure) |
| pg_trim_step | ≤ 1.5 | % | 1.16 | 0.895 | 1.36 | 0.136 |
| pg_trim_backward | ≤ 0 | steps | 0 | 0 | 0 | 0 |
| pg_fine_toggle | ≤ 1 | ps | 0.488 | 0.301 | 0.578 | 0.422 |
| dco_gate_leak | ≤ 0.1 | % | 0.0798 | 0.061 | 0.0526 | 0.0202 |
| dco_phase_noise | ≤ -88 | dBc/Hz | -90.4 | -91.6 | -83.7 | -4.32 |
<!-- margin table: end -->

## Power

The loop bench measures the whole IP's supply current over the last 8 reference cycles of its
transistor run at tt, 4 GHz, in lock (row power). Power by block has not been measured yet.

## Noise estimate and model limits

The jitter, bandwidth, phase margin and lock time rows come from the real-number model, not
from transistors. The loop bandwidth and phase margin are measured with a 1 ps reference phase
modulation. The TDC quantises the phase in steps of one eighth of the output period, so a
larger modulation reads a lower bandwidth. The model takes the DCO's tuning, the PG's trim
curve, replica tracking and lock range, and the TDC's bin edges from transistor runs at the
corner, and its noise from the noise budget. ngspice has no periodic noise analysis, so the
budget estimates each ring's phase noise from its impulse sensitivity function (small charge
kicks in a transient) and the device noise at bias points of the cycle (`.noise`). The
reference is assumed flat at −150 dBc/Hz.
In the clean-clone CI runs of 5dd6ffd and 2011d46 the estimated jitter is 1.09 ps at tt, 1.23 ps at ss_hot
and 1.73 ps at ff_cold, and the DCO's free-running L(1 MHz) at 4 GHz is −90.4, −91.6 and
−83.7 dBc/Hz (model bench, schematic). The DCO term dominates, and at ff_cold the header
filter's resistor sets it. `doc/phase_noise.png` shows the sources at tt.
The transistor loop runs only a few tens of reference cycles, so it shows lock, the count, the
sign of the correction and the spur, never the bandwidth. Its agreement with the model is
given by row model_agreement.

## Known limitations

- A reference that stops freezes the logic and leaves the DCO at its last code. The logic
  cannot detect this.
- The design is pre-layout. Wire loads stand in for layout parasitics.
- The TDC step is one eighth of the output period, so the loop's resolution falls with N.
- Rows not yet met are listed with their figures and reasons in `signoff/pending`.
