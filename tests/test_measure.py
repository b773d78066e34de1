"""Waveform, edge and spur measurements"""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cicla import measure  # noqa: E402

PS = 1e-12
F_REF = 250e6


def show(label, value):
    print(f"    {label}: {value}", flush=True)


def sine(frequency, stop, step=1 * PS, phase=0.3, seed=None):
    """A 0.35 V +- 0.3 V sine, on a uniform or (seeded) uneven time grid."""
    if seed is None:
        t = np.arange(0, stop, step)
    else:
        gaps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / step) + 1) * step
        t = np.concatenate([[0.0], np.cumsum(gaps)])
        t = t[t < stop]
    return t, 0.35 + 0.3 * np.sin(2 * np.pi * frequency * t + phase)


def edges_of(phase, count, frequency):
    """Times at which phase(t) (cycles) reaches 0, 1, ..., count-1, by Newton steps.

    phase returns the phase and its derivative.
    """
    target = np.arange(count, dtype=float)
    t = target / frequency
    for _ in range(40):
        value, slope = phase(t)
        t = t - (value - target) / slope
    return t


def modulated(f_out, peak_seconds, tone=F_REF, drift=None):
    """Phase of a clock with a sinusoidal PM of the given peak time deviation and an
    optional slow drift (cycles, cycles/s)."""
    depth = f_out * peak_seconds

    def phase(t):
        angle = 2 * np.pi * tone * t + 0.7
        value = f_out * t + depth * np.sin(angle)
        slope = f_out + depth * 2 * np.pi * tone * np.cos(angle)
        if drift is not None:
            extra, extra_slope = drift(t)
            value, slope = value + extra, slope + extra_slope
        return value, slope

    return phase


def pm_dbc(f_out, peak_seconds):
    return 20 * math.log10(2 * math.pi * f_out * peak_seconds / 2)


class Crossings(unittest.TestCase):

    def test_sine_rising_and_falling(self):
        frequency = 3.1e9
        t, v = sine(frequency, 2e-9)
        offset = 0.3 / (2 * np.pi)
        rising = measure.crossings(t, v, 0.35, "rising")
        falling = measure.crossings(t, v, 0.35, "falling")
        want_rising = (np.arange(1, rising.size + 1) - offset) / frequency
        want_falling = (np.arange(falling.size) + 0.5 - offset) / frequency
        show("first rising crossing (ps)", rising[0] / PS)
        np.testing.assert_allclose(rising, want_rising, rtol=0, atol=1e-3 * PS)
        np.testing.assert_allclose(falling, want_falling, rtol=0, atol=1e-3 * PS)

    def test_ramp_interpolation(self):
        t = np.array([0, 100, 120, 200, 210, 300]) * PS
        v = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
        np.testing.assert_allclose(measure.crossings(t, v, 0.35), [110 * PS], atol=1e-6 * PS)
        np.testing.assert_allclose(measure.crossings(t, v, 0.35, "falling"), [205 * PS],
                                   atol=1e-6 * PS)
        np.testing.assert_allclose(measure.crossings(t, v, 0.175), [105 * PS], atol=1e-6 * PS)

    def test_sample_on_level(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        v = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
        np.testing.assert_allclose(measure.crossings(t, v, 0.35), [1.0])
        np.testing.assert_allclose(measure.crossings(t, v, 0.35, "falling"), [4.0 - 1.0])

    def test_bad_input_raises(self):
        t, v = sine(3e9, 1e-9)
        cases = {
            "missing t": (None, v, 0.35),
            "missing v": (t, None, 0.35),
            "empty": ([], [], 0.35),
            "length mismatch": (t, v[:-1], 0.35),
            "NaN in v": (t, np.where(np.arange(v.size) == 40, np.nan, v), 0.35),
            "NaN level": (t, v, float("nan")),
            "time backwards": (t[::-1], v, 0.35),
            "repeated time": (np.where(np.arange(t.size) == 5, t[4], t), v, 0.35),
            "two-dimensional": (np.vstack([t, t]), np.vstack([v, v]), 0.35),
            "no crossing": (t, v, 0.9),
            "text": ("0 1 2", "0 1 0", 0.35),
        }
        for label, (time, value, level) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.crossings(time, value, level)
        with self.assertRaises(ValueError):
            measure.crossings(t, v, 0.35, "both")
        with self.assertRaises(ValueError):
            measure.crossings(t, v, 0.35, minimum=100)


class Frequency(unittest.TestCase):

    def test_sine(self):
        t, v = sine(3.217e9, 10e-9)
        found = measure.frequency_from_crossings(t, v, 0.35, skip=2)
        show("3.217 GHz sine (GHz)", found / 1e9)
        self.assertAlmostEqual(found / 3.217e9, 1.0, delta=1e-6)

    def test_uneven_time_steps(self):
        t, v = sine(2.05e9, 8e-9, step=2 * PS, seed=7)
        found = measure.frequency_from_crossings(t, v, 0.35)
        show("2.05 GHz sine on an uneven grid (GHz)", found / 1e9)
        self.assertAlmostEqual(found / 2.05e9, 1.0, delta=1e-5)

    def test_rising_edges_of_a_narrow_pulse_train(self):
        # 30 % duty: a count of both edges would double the answer
        period = 400 * PS
        t = np.arange(0, 20 * period, 1 * PS)
        v = np.where(np.mod(t + 0.5 * PS, period) < 0.3 * period, 0.7, 0.0)
        found = measure.frequency_from_crossings(t, v, 0.35)
        show("2.5 GHz pulses at 30 % duty (GHz)", found / 1e9)
        self.assertAlmostEqual(found / 2.5e9, 1.0, delta=1e-4)

    def test_skip_drops_start_up(self):
        # 6 cycles at 2 GHz, then 3 GHz
        change = 6 / 2e9

        def phase(t):
            slow = t < change
            return np.where(slow, 2e9 * t, 6 + 3e9 * (t - change)), np.where(slow, 2e9, 3e9)

        t = np.arange(0, 12e-9, 1 * PS)
        v = 0.35 + 0.3 * np.sin(2 * np.pi * phase(t)[0] + 0.1)
        settled = measure.frequency_from_crossings(t, v, 0.35, skip=7)
        mixed = measure.frequency_from_crossings(t, v, 0.35)
        show("after start-up (GHz)", settled / 1e9)
        self.assertAlmostEqual(settled / 3e9, 1.0, delta=1e-4)
        self.assertLess(mixed, 2.95e9)

    def test_stopped_oscillation_raises(self):
        t, v = sine(3e9, 6e-9)
        v = np.where(t > 3e-9, 0.0, v)
        with self.assertRaises(ValueError):
            measure.frequency_from_crossings(t, v, 0.35)

    def test_bad_input_raises(self):
        t, v = sine(3e9, 2e-9)
        cases = {
            "missing": dict(t=None, v=v, level=0.35),
            "empty": dict(t=[], v=[], level=0.35),
            "too few periods": dict(t=t[:500], v=v[:500], level=0.35),
            "skip leaves too few": dict(t=t, v=v, level=0.35, skip=4),
            "negative skip": dict(t=t, v=v, level=0.35, skip=-1),
            "fractional skip": dict(t=t, v=v, level=0.35, skip=1.5),
            "flat": dict(t=t, v=np.full(t.size, 0.2), level=0.35),
            "NaN": dict(t=t, v=np.where(t > 1e-9, np.nan, v), level=0.35),
        }
        for label, arguments in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.frequency_from_crossings(**arguments)


class PhaseError(unittest.TestCase):

    @staticmethod
    def record(n_div, cycles=12, scale=1.0, start=0.37):
        """Output edges at N*f_ref*scale and reference edges inside them."""
        f_out = n_div * F_REF * scale
        out = (np.arange(n_div * (cycles + 2)) - start) / f_out
        ref = (np.arange(cycles) + 0.5) / F_REF
        return out, ref

    def test_exact_grid_holds_initial(self):
        out, ref = self.record(16)
        errors = measure.phase_error_from_edges(out, ref, 16, initial=3.0)
        np.testing.assert_allclose(errors, 3.0, atol=1e-9)

    def test_slow_output_lags_positive(self):
        # Each reference period the output falls behind by 8*N*delta steps
        delta = 0.002
        for n_div in (8, 12):
            with self.subTest(n_div=n_div):
                out, ref = self.record(n_div, scale=1 - delta)
                errors = measure.phase_error_from_edges(out, ref, n_div)
                want = 8 * n_div * delta * np.arange(ref.size)
                show(f"N = {n_div}, output 0.2 % slow, last error (steps)", errors[-1])
                np.testing.assert_allclose(errors, want, atol=1e-6)

    def test_fast_output_leads_negative(self):
        out, ref = self.record(16, scale=1.001)
        errors = measure.phase_error_from_edges(out, ref, 16)
        self.assertLess(errors[-1], -0.1)
        np.testing.assert_allclose(np.diff(errors), -8 * 16 * 0.001, atol=1e-6)

    def test_phase_step_late(self):
        # Delay the output by 2 steps (T/4) from its 70th edge on
        n_div = 16
        out, ref = self.record(n_div)
        period = 1 / (n_div * F_REF)
        out[70:] += period / 4
        errors = measure.phase_error_from_edges(out, ref, n_div)
        show("errors around a 2-step delay (steps)", np.round(errors[2:7], 3).tolist())
        self.assertAlmostEqual(errors[3], 0.0, places=6)
        self.assertAlmostEqual(errors[5], 2.0, places=6)
        self.assertAlmostEqual(errors[-1], 2.0, places=6)

    def test_interpolates_inside_a_cycle(self):
        # Stretch output cycle 19 to 1.4 periods, so reference edge 2 falls 1/1.4 into it
        n_div = 8
        out, ref = self.record(n_div, start=0.0)
        period = 1 / (n_div * F_REF)
        out[20:] += 0.4 * period
        errors = measure.phase_error_from_edges(out, ref, n_div)
        self.assertAlmostEqual(errors[1], 0.0, places=6)
        self.assertAlmostEqual(errors[2], 8 - 8 / 1.4, places=6)
        self.assertAlmostEqual(errors[3], 3.2, places=6)

    def test_swapped_edge_lists_raise(self):
        out, ref = self.record(16)
        with self.assertRaises(ValueError):
            measure.phase_error_from_edges(ref, out, 16)

    def test_bad_input_raises(self):
        out, ref = self.record(16)
        missing_edge = np.delete(out, 50)
        cases = {
            "missing out": (None, ref, 16),
            "empty ref": (out, [], 16),
            "single ref": (out, ref[:1], 16),
            "ref before output": (out[20:], ref, 16),
            "ref after output": (out[:150], ref, 16),
            "wrong N": (out, ref, 8),
            "zero N": (out, ref, 0),
            "fractional N": (out, ref, 15.5),
            "missing output edge": (missing_edge, ref, 16),
            "NaN": (np.where(np.arange(out.size) == 9, np.nan, out), ref, 16),
            "unsorted": (np.sort(out)[::-1], ref, 16),
        }
        for label, (edges, reference, n_div) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.phase_error_from_edges(edges, reference, n_div)


class StepErrors(unittest.TestCase):

    PERIOD = 250 * PS

    def phases(self, offsets, periods=20, start=0.0):
        base = start + np.arange(periods) * self.PERIOD
        return [base + k * self.PERIOD / 8 + offsets[k] for k in range(8)]

    def test_known_offsets(self):
        offsets = np.array([0.0, 1.0, -2.0, 0.5, 0.0, 3.0, -1.0, 0.0]) * PS
        result = measure.step_errors(self.phases(offsets), self.PERIOD)
        want = np.roll(offsets, -1) - offsets
        show("step errors (ps)", np.round(result.errors / PS, 3).tolist())
        np.testing.assert_allclose(result.errors, want, atol=1e-6 * PS)
        np.testing.assert_allclose(result.steps, self.PERIOD / 8 + want, atol=1e-6 * PS)
        self.assertAlmostEqual(result.worst / PS, 4.0, places=6)
        self.assertEqual(result.periods, 19)

    def test_late_phase_direction(self):
        # A late phase 3 lengthens step 2 and shortens step 3
        offsets = np.zeros(8)
        offsets[3] = 2 * PS
        result = measure.step_errors(self.phases(offsets), self.PERIOD)
        self.assertAlmostEqual(result.errors[2] / PS, 2.0, places=6)
        self.assertAlmostEqual(result.errors[3] / PS, -2.0, places=6)

    def test_worst_first_and_last(self):
        # Step 0 worst with a smaller step 7 of the other sign, then step 7 worst alone
        first = np.array([0.0, -5.0, -4.0, -4.0, -4.0, -4.0, -4.0, -4.0]) * PS
        last = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.75, 1.5, 3.0]) * PS
        worst_first = measure.step_errors(self.phases(first), self.PERIOD)
        worst_last = measure.step_errors(self.phases(last), self.PERIOD)
        show("worst first, worst last (ps)", (worst_first.worst / PS, worst_last.worst / PS))
        self.assertAlmostEqual(worst_first.errors[0] / PS, -5.0, places=6)
        self.assertAlmostEqual(worst_first.worst / PS, 5.0, places=6)
        self.assertAlmostEqual(worst_last.errors[7] / PS, -3.0, places=6)
        self.assertAlmostEqual(worst_last.worst / PS, 3.0, places=6)

    def test_worst_positive_over_a_smaller_negative(self):
        # Step 0 is 5 ps long and step 1 is 4 ps short
        offsets = np.array([0.0, 5.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * PS
        result = measure.step_errors(self.phases(offsets), self.PERIOD)
        show("step errors, long step 0 (ps)", np.round(result.errors / PS, 3).tolist())
        self.assertAlmostEqual(result.errors[0] / PS, 5.0, places=6)
        self.assertAlmostEqual(result.errors[1] / PS, -4.0, places=6)
        self.assertAlmostEqual(result.worst / PS, 5.0, places=6)

    def test_swapped_phases_show_in_the_worst(self):
        # With ph2 and ph3 swapped, step 2 runs a step backwards
        lists = self.phases(np.zeros(8))
        lists[2], lists[3] = lists[3], lists[2]
        result = measure.step_errors(lists, self.PERIOD)
        want = np.array([0, 1, -2, 1, 0, 0, 0, 0]) * self.PERIOD / 8
        np.testing.assert_allclose(result.errors, want, atol=1e-6 * PS)
        self.assertAlmostEqual(result.worst / self.PERIOD, 0.25, places=9)

    def test_ragged_lists(self):
        # Phases that start late or stop early still pair by period
        offsets = np.array([0.0, 0.4, 0.0, 0.0, -0.6, 0.0, 0.0, 0.0]) * PS
        lists = self.phases(offsets, periods=12)
        lists[5] = lists[5][2:]
        lists[2] = lists[2][:-3]
        result = measure.step_errors(lists, self.PERIOD)
        np.testing.assert_allclose(result.errors, np.roll(offsets, -1) - offsets,
                                   atol=1e-6 * PS)
        self.assertEqual(result.periods, 7)

    def test_period_offset_shows_in_errors(self):
        # A period 1 % longer than given shows up in the errors, not in the pairing
        period = self.PERIOD * 1.01
        lists = [np.arange(10) * period + k * period / 8 for k in range(8)]
        result = measure.step_errors(lists, self.PERIOD)
        np.testing.assert_allclose(result.errors, 0.01 * self.PERIOD / 8, atol=1e-6 * PS)

    def test_bad_input_raises(self):
        good = self.phases(np.zeros(8))
        gap = list(good)
        gap[4] = np.delete(gap[4], 9)
        cases = {
            "missing": (None, self.PERIOD),
            "seven phases": (good[:7], self.PERIOD),
            "empty phase": (good[:3] + [[]] + good[4:], self.PERIOD),
            "missing edge": (gap, self.PERIOD),
            "NaN": ([np.where(np.arange(20) == 3, np.nan, good[0])] + good[1:], self.PERIOD),
            "twice the period": (good, 2 * self.PERIOD),
            "period 20 % long": (good, 1.2 * self.PERIOD),
            "half the period": (good, self.PERIOD / 2),
            "zero period": (good, 0.0),
            "text": ("edges", self.PERIOD),
            "one period": ([edges[:1] for edges in good], self.PERIOD),
        }
        for label, (lists, period) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.step_errors(lists, period)


class Spur(unittest.TestCase):

    F_OUT = 4e9

    def edges(self, peak, count=16 * 10 + 1, tone=F_REF, drift=None, f_out=None):
        f_out = f_out or self.F_OUT
        return edges_of(modulated(f_out, peak, tone, drift), count, f_out)

    def test_known_pm(self):
        # A 1.4 ps peak PM at 4 GHz is -35 dBc
        found = measure.ref_spur_dbc(self.edges(1.4 * PS), F_REF)
        show("1.4 ps PM at 4 GHz (dBc)", found)
        self.assertAlmostEqual(found, pm_dbc(self.F_OUT, 1.4 * PS), delta=0.01)
        self.assertAlmostEqual(found, -35.0, delta=0.2)

    def test_scales_with_depth(self):
        for peak in (0.1 * PS, 0.5 * PS, 2.8 * PS):
            with self.subTest(peak=peak):
                found = measure.ref_spur_dbc(self.edges(peak), F_REF)
                self.assertAlmostEqual(found, pm_dbc(self.F_OUT, peak), delta=0.01)

    def test_at_n8(self):
        found = measure.ref_spur_dbc(self.edges(1.0 * PS, count=8 * 10 + 1, f_out=2e9), F_REF)
        self.assertAlmostEqual(found, pm_dbc(2e9, 1.0 * PS), delta=0.01)

    def test_drift_removed(self):
        drifts = {
            "frequency offset 0.3 %": lambda t: (0.003 * self.F_OUT * t,
                                                 0.003 * self.F_OUT + 0 * t),
            "frequency ramp": lambda t: (2e15 * t ** 2, 4e15 * t),
            "ramp and parabola": lambda t: (-0.002 * self.F_OUT * t + 1e15 * t ** 2,
                                            -0.002 * self.F_OUT + 2e15 * t),
            "slow settling": lambda t: (0.5 * np.exp(-t / 40e-9), -0.5 / 40e-9 * np.exp(-t / 40e-9)),
        }
        for label, drift in drifts.items():
            with self.subTest(label):
                found = measure.ref_spur_dbc(self.edges(1.4 * PS, drift=drift), F_REF)
                show(f"1.4 ps PM with {label} (dBc)", found)
                self.assertAlmostEqual(found, pm_dbc(self.F_OUT, 1.4 * PS), delta=0.02)

    def test_drift_alone_has_no_spur(self):
        drift = lambda t: (2e15 * t ** 2, 4e15 * t)  # noqa: E731
        found = measure.ref_spur_dbc(self.edges(0.0, drift=drift), F_REF)
        show("frequency ramp alone (dBc)", found)
        self.assertLess(found, -120)

    def test_subharmonic_kept_apart(self):
        half = self.edges(1.4 * PS, tone=F_REF / 2)
        full = self.edges(1.4 * PS)
        at_half = measure.spur_dbc(half, F_REF / 2)
        self.assertAlmostEqual(at_half, pm_dbc(self.F_OUT, 1.4 * PS), delta=0.01)
        self.assertLess(measure.ref_spur_dbc(half, F_REF), -100)
        self.assertLess(measure.spur_dbc(full, F_REF / 2), -100)

    def test_half_rate_dither_fitted_apart(self):
        # A 3 ps tone at f_ref/2 beside the 1.4 ps reference tone
        pm_ref = modulated(self.F_OUT, 1.4 * PS)
        pm_half = modulated(self.F_OUT, 3.0 * PS, tone=F_REF / 2)

        def phase(t):
            first, second = pm_ref(t), pm_half(t)
            return (first[0] + second[0] - self.F_OUT * t,
                    first[1] + second[1] - self.F_OUT)

        edges = edges_of(phase, 16 * 10 + 1, self.F_OUT)
        found = measure.ref_spur_dbc(edges, F_REF)
        show("1.4 ps at f_ref beside 3 ps at f_ref/2 (dBc)", found)
        self.assertAlmostEqual(found, pm_dbc(self.F_OUT, 1.4 * PS), delta=0.01)
        self.assertAlmostEqual(measure.spur_dbc(edges, F_REF / 2),
                               pm_dbc(self.F_OUT, 3.0 * PS), delta=0.01)

    def test_one_kicked_edge_per_period(self):
        # One edge in N late by d: the fundamental's peak is 2*d/N
        kick = 2 * PS
        for n_div in (8, 11, 16):
            with self.subTest(n_div=n_div):
                f_out = n_div * F_REF
                edges = np.arange(n_div * 10 + 1) / f_out
                edges[5::n_div] += kick
                found = measure.ref_spur_dbc(edges, F_REF)
                self.assertAlmostEqual(found, pm_dbc(f_out, 2 * kick / n_div), delta=0.1)

    def test_bad_input_raises(self):
        good = self.edges(1.4 * PS)
        cases = {
            "missing": (None, F_REF),
            "empty": ([], F_REF),
            "two reference periods": (good[:33], F_REF),
            "five reference periods": (good[:81], F_REF),
            "NaN": (np.where(np.arange(good.size) == 7, np.nan, good), F_REF),
            "missing edge": (np.delete(good, 40), F_REF),
            "unsorted": (good[::-1], F_REF),
            "zero frequency": (good, 0.0),
            "negative frequency": (good, -F_REF),
            "tone near the edge rate": (good, 2e9),
            "NaN frequency": (good, float("nan")),
        }
        for label, (edges, frequency) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.ref_spur_dbc(edges, frequency)
        with self.assertRaises(ValueError):
            measure.ref_spur_dbc(good, F_REF, order=0)


class ModelAgreement(unittest.TestCase):
    PERIOD = 1 / F_REF

    @staticmethod
    def ramp(start, length, cycles=60):
        """Error falling linearly from start to 0 over length cycles, then 0: it falls
        through 1 step at length * (1 - 1/abs(start))."""
        k = np.arange(cycles, dtype=float)
        return start * np.clip(1 - k / length, 0, None)

    def test_known_figures(self):
        for start in (8.0, -8.0):
            with self.subTest(start=start):
                found = measure.step_response(self.ramp(start, 20), self.PERIOD)
                show(f"ramp from {start:+g} steps: peak (steps), settling (ns)",
                     f"{found.peak:.3f}, {found.settle * 1e9:.3f}")
                self.assertAlmostEqual(found.peak, 8.0, places=9)
                self.assertAlmostEqual(found.settle / self.PERIOD, 17.5, places=9)

    def test_settles_at_the_last_fall(self):
        # Overshoot to -3 steps and come back
        k = np.arange(60, dtype=float)
        errors = np.where(k < 10, 8 - 1.1 * k, np.minimum(0.0, -3 + 0.2 * (k - 10)))
        found = measure.step_response(errors, self.PERIOD)
        self.assertAlmostEqual(found.peak, 8.0, places=9)
        self.assertAlmostEqual(found.settle / self.PERIOD, 20.0, places=9)

    def test_starts_inside_the_limit(self):
        found = measure.step_response([0.5, -0.8, 0.2, 0.1, 0.0], self.PERIOD)
        self.assertEqual(found.settle, 0.0)
        self.assertAlmostEqual(found.peak, 0.8, places=9)

    def test_identical_curves_agree(self):
        curve = self.ramp(8.0, 20)
        found = measure.model_agreement(curve, curve.copy(), self.PERIOD)
        self.assertEqual(found.error_pct, 0.0)

    def test_peak_ten_percent_high(self):
        found = measure.model_agreement(self.ramp(8.8, 20), self.ramp(8.0, 20), self.PERIOD)
        show("peak 10 % high: agreement (%)", f"{found.error_pct:.3f}")
        self.assertAlmostEqual(found.error_pct, 10.0, places=6)

    def test_settle_twenty_five_percent_late(self):
        found = measure.model_agreement(self.ramp(8.0, 25), self.ramp(8.0, 20), self.PERIOD)
        show("settling 25 % late: agreement (%)", f"{found.error_pct:.3f}")
        self.assertAlmostEqual(found.model.settle / self.PERIOD, 21.875, places=9)
        self.assertAlmostEqual(found.error_pct, 25.0, places=6)

    def test_larger_error_taken_in_both_orders(self):
        run = self.ramp(8.0, 20)
        # Peak 10 % high and settling 25 % late
        late = self.ramp(8.8, 1.25 * 17.5 / (1 - 1 / 8.8))
        # Peak 30 % high and settling 5 % late
        high = self.ramp(10.4, 1.05 * 17.5 / (1 - 1 / 10.4))
        for label, model, want in (("settling worse", late, 25.0), ("peak worse", high, 30.0)):
            with self.subTest(label):
                found = measure.model_agreement(model, run, self.PERIOD)
                show(f"{label}: agreement (%)", f"{found.error_pct:.3f}")
                self.assertAlmostEqual(found.error_pct, want, places=6)

    def test_early_model_counts_as_error(self):
        found = measure.model_agreement(self.ramp(8.0, 15), self.ramp(8.0, 20), self.PERIOD)
        self.assertAlmostEqual(found.error_pct, 25.0, places=6)

    def test_bad_input_raises(self):
        good = self.ramp(8.0, 20)
        never = good + 2.0
        cases = {
            "model never settles": (never, good),
            "run never settles": (good, never),
            "settles on the last cycles": (good, self.ramp(8.0, 20, cycles=19)),
            "run starts settled": (good, np.zeros(20)),
            "empty model": ([], good),
            "empty run": (good, []),
            "missing run": (good, None),
            "text": ("8 7 6", good),
            "NaN": (good, np.where(np.arange(good.size) == 30, np.nan, good)),
            "two-dimensional": (good, np.vstack([good, good])),
        }
        for label, (model, run) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.model_agreement(model, run, self.PERIOD)
        for period in (0.0, -self.PERIOD, None, float("nan")):
            with self.subTest(period=period):
                with self.assertRaises(ValueError):
                    measure.model_agreement(good, good, period)



class StepFallAgreement(unittest.TestCase):
    PERIOD = 1 / F_REF

    @staticmethod
    def step(start, length, under=0.2, cycles=40):
        """Error falling linearly from start through 0 at `length` cycles down to
        -under * start, then back to 0: it falls to a half at length/2 and to a quarter
        at 3*length/4."""
        k = np.arange(cycles, dtype=float)
        share = np.maximum(1 - k / length, -under)
        bottom = length * (1 + under)
        share = np.where(k > bottom, np.minimum(0.0, -under + (k - bottom) / length), share)
        return start * share

    def test_known_figures(self):
        for start in (6.0, -6.0):
            with self.subTest(start=start):
                found = measure.step_fall(self.step(start, 20), self.PERIOD)
                show(f"step of {start:+g}: half, quarter (cycles), undershoot",
                     f"{found.half / self.PERIOD:.3f}, {found.quarter / self.PERIOD:.3f}, "
                     f"{found.undershoot:.3f}")
                self.assertEqual(found.step, start)
                self.assertAlmostEqual(found.half / self.PERIOD, 10.0, places=9)
                self.assertAlmostEqual(found.quarter / self.PERIOD, 15.0, places=9)
                self.assertAlmostEqual(found.undershoot, 0.2, places=9)

    def test_interpolates_between_cycles(self):
        found = measure.step_fall([6.0, 4.0, 2.0, 0.0], self.PERIOD)
        self.assertAlmostEqual(found.half / self.PERIOD, 1.5, places=9)
        self.assertAlmostEqual(found.quarter / self.PERIOD, 2.25, places=9)
        self.assertEqual(found.undershoot, 0.0)

    def test_no_crossing_has_no_undershoot(self):
        found = measure.step_fall(6.0 * np.exp(-np.arange(30) / 8), self.PERIOD)
        self.assertEqual(found.undershoot, 0.0)
        self.assertAlmostEqual(found.half / self.PERIOD, 8 * np.log(2), delta=0.1)

    def test_identical_curves_agree(self):
        curve = self.step(6.0, 20)
        found = measure.step_agreement(curve, curve.copy(), self.PERIOD)
        self.assertEqual(found.error_pct, 0.0)

    def test_twice_as_slow(self):
        found = measure.step_agreement(self.step(6.0, 40, cycles=60), self.step(6.0, 20),
                                       self.PERIOD)
        show("model twice as slow: agreement (%), worst", f"{found.error_pct:.3f}, {found.worst}")
        self.assertAlmostEqual(found.error_pct, 100.0, places=6)
        found = measure.step_agreement(self.step(6.0, 10), self.step(6.0, 20), self.PERIOD)
        show("model twice as fast: agreement (%)", f"{found.error_pct:.3f}")
        self.assertAlmostEqual(found.error_pct, 50.0, places=6)

    def test_model_truncated_to_the_run(self):
        # A late undershoot of the model beyond the run's record is not compared
        run = self.step(6.0, 20, cycles=25)
        model = np.concatenate([run, -3.0 * np.ones(10)])
        self.assertEqual(measure.step_agreement(model, run, self.PERIOD).error_pct, 0.0)

    def test_larger_error_taken_in_both_orders(self):
        run = self.step(6.0, 20)
        # Times 10 % late with the same undershoot, then times exact with 0.3 more
        late = self.step(6.0, 22)
        deep = self.step(6.0, 20, under=0.5)
        for label, model, want, worst in (("late", late, 10.0, "half"),
                                          ("deep", deep, 30.0, "undershoot")):
            with self.subTest(label):
                found = measure.step_agreement(model, run, self.PERIOD)
                show(f"{label}: agreement (%), worst", f"{found.error_pct:.3f}, {found.worst}")
                self.assertAlmostEqual(found.error_pct, want, places=6)
                self.assertEqual(found.worst, worst)
        # Undershoot 0.3 shallower in the model
        found = measure.step_agreement(run, deep, self.PERIOD)
        self.assertAlmostEqual(found.error_pct, 30.0, places=6)

    def test_swapped_sign_raises(self):
        with self.assertRaises(ValueError):
            measure.step_agreement(self.step(-6.0, 20), self.step(6.0, 20), self.PERIOD)

    def test_bad_input_raises(self):
        good = self.step(6.0, 20)
        cases = {
            "run never reaches a quarter": (good, np.linspace(6.0, 2.0, 40)),
            "model never reaches a quarter": (np.full(40, 6.0), good),
            "step under one TDC step": (good * 0.1, good * 0.1),
            "model shorter than the run": (good[:20], good),
            "empty run": (good, []),
            "missing model": (None, good),
            "text": (good, "6 5 4 3"),
            "NaN": (good, np.where(np.arange(good.size) == 5, np.nan, good)),
            "two-dimensional": (np.vstack([good, good]), good),
        }
        for label, (model, run) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.step_agreement(model, run, self.PERIOD)
        for period in (0.0, -self.PERIOD, None, float("nan")):
            with self.subTest(period=period):
                with self.assertRaises(ValueError):
                    measure.step_agreement(good, good, period)



class FrequencyDrift(unittest.TestCase):
    F0 = 4.0e9

    def edges(self, drift, stop=40e-9, start=0.0):
        """Rising edges of a clock starting at F0 (Hz) with a constant drift (Hz/s)."""
        cycles = np.arange(int(self.F0 * stop) + 2, dtype=float)
        if drift == 0:
            times = cycles / self.F0
        else:
            times = (np.sqrt(self.F0 ** 2 + 2 * drift * cycles) - self.F0) / drift
        return start + times

    def test_known_drift(self):
        for drift in (2e12, -2e12, 2e13):
            with self.subTest(drift=drift):
                found = measure.frequency_drift(self.edges(drift), 5e-9, 35e-9)
                show(f"drift {drift * 1e-12:+g} kHz/ns: measured (kHz/ns), frequency (GHz)",
                     f"{found.drift * 1e-12:+.4f}, {found.frequency * 1e-9:.6f}")
                self.assertAlmostEqual(found.drift / drift, 1.0, delta=1e-3)
                self.assertAlmostEqual(found.frequency, self.F0 + drift * 35e-9, delta=100.0)
                self.assertIn(found.periods, (119, 120))

    def test_no_drift(self):
        found = measure.frequency_drift(self.edges(0.0, start=3e-9), 5e-9, 35e-9)
        self.assertLess(abs(found.drift), 1e6)
        self.assertAlmostEqual(found.frequency, self.F0, delta=1.0)

    def test_twice_the_drift_reads_twice(self):
        one = measure.frequency_drift(self.edges(2e12), 5e-9, 35e-9).drift
        two = measure.frequency_drift(self.edges(4e12), 5e-9, 35e-9).drift
        self.assertAlmostEqual(two / one, 2.0, delta=1e-3)

    def test_bad_input_raises(self):
        good = self.edges(2e12)
        cases = {
            "window too short": (good, 5e-9, 6e-9),
            "window reversed": (good, 35e-9, 5e-9),
            "missing edge": (np.delete(good, 60), 5e-9, 35e-9),
            "NaN": (np.where(np.arange(good.size) == 60, np.nan, good), 5e-9, 35e-9),
            "unsorted": (good[::-1], 5e-9, 35e-9),
            "text": ("1e-9 2e-9 3e-9", 0.0, 1.0),
            "missing": (None, 5e-9, 35e-9),
            "missing stop": (good, 5e-9, None),
        }
        for label, (edges, start, stop) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.frequency_drift(edges, start, stop)


if __name__ == "__main__":
    unittest.main(verbosity=2)
