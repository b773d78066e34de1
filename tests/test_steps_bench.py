"""Phase step bench measurement on made-up waves and counts"""

import re
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import steps  # noqa: E402
from cicla import calibrate, sim  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 1 / (steps.N * steps.calibrate.F_REF)
GOAL = calibrate.target(steps.N)


def show(label, value):
    print(f"    {label}: {value}", flush=True)


def clock(time, period, delay):
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - delay) / period)


def binary_trim(counted, goal):
    """The logic's TRIM: five-bit binary search, then the nearer bracketing code."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if counted(code | bit) <= goal:
            code |= bit
    candidates = [code] + ([code + 1] if code < 31 else [])
    return min(candidates, key=lambda trim: (abs(counted(trim) - goal), trim))


class LockedSteps(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.blocks = SimpleNamespace(work=self.work, supply={"dco": VDD, "pg": VDD},
                                      where=SimpleNamespace(vdd=VDD))
        self.cal = SimpleNamespace(band=12, trim=16)
        self.stops = []

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, offsets, pg_period=PERIOD, dco_period=PERIOD, pull=None):
        """locked_steps on wave files written in place of the ngspice runs; pull(time)
        adds a PG phase movement (s)."""
        def run(deck, work, name, write):
            write(0)
            text = (work / "codes.spice").read_text()
            stop = float(re.search(r"tstop=(\S+)", text).group(1))
            start = float(re.search(r"tstart=(\S+)", text).group(1))
            self.stops.append(stop / PERIOD)
            time = np.arange(start, stop, 0.5 * PS)
            shift = pull(time) if pull else 0.0
            columns = [time, clock(time, dco_period, 3 * PS)]
            columns += [clock(time - shift, pg_period, 20 * PS + k * pg_period / 8 + offsets[k])
                        for k in range(8)]
            names = "time v(ck_dco) " + " ".join(f"v(out{k})" for k in range(8))
            np.savetxt(work / "wave.txt", np.column_stack(columns), header=names, comments="")

        with mock.patch.object(steps.calibrate, "start", run):
            return steps.locked_steps(self.blocks, self.cal, 140, "locked")

    def test_known_offsets(self):
        offsets = np.array([0.0, 1.5, -1.0, 0.0, 2.0, 0.0, -0.5, 0.0]) * PS
        result, period, settle = self.measure(offsets)
        show("step errors (ps)", np.round(result.errors / PS, 3).tolist())
        self.assertAlmostEqual(period / PS, PERIOD / PS, delta=1e-3)
        np.testing.assert_allclose(result.errors, np.roll(offsets, -1) - offsets, atol=0.01 * PS)
        self.assertAlmostEqual(result.worst / PS, 2.5, delta=0.01)
        self.assertEqual(settle, steps.SETTLE_PERIODS[0])
        self.assertEqual(len(self.stops), 1)
        self.assertIn("fine7", (self.work / "codes.spice").read_text())

    def test_slow_pull_in_runs_again_longer(self):
        # The PG moves 1 ps a period against the DCO until period 20, then holds
        def pull(time):
            return np.minimum(time, 20 * PERIOD) / PERIOD * PS
        offsets = np.array([0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]) * PS
        result, _, settle = self.measure(offsets, pull=pull)
        show("runs (periods)", self.stops)
        self.assertEqual(settle, steps.SETTLE_PERIODS[-1])
        self.assertEqual(len(self.stops), 2)
        self.assertLess(self.stops[0], self.stops[1])
        self.assertAlmostEqual(result.worst / PS, 1.0, delta=0.02)

    def test_unlocked_pg_fails(self):
        for label, pg_period in (("0.2 % slow", 1.002 * PERIOD), ("twice the rate", PERIOD / 2)):
            with self.subTest(label):
                with self.assertRaises(sim.SimError):
                    self.measure(np.zeros(8), pg_period=pg_period)

    def test_missing_phase_fails(self):
        def run(deck, work, name, write):
            time = np.arange(0, 4e-9, 1 * PS)
            np.savetxt(work / "wave.txt", np.column_stack([time, clock(time, PERIOD, 0.0)]),
                       header="time v(ck_dco)", comments="")

        with mock.patch.object(steps.calibrate, "start", run):
            with self.assertRaises(sim.SimError):
                steps.locked_steps(self.blocks, self.cal, 140, "locked")


class SettledPhase(unittest.TestCase):

    def edges(self, drift, count=12, start=5 * PS):
        dco = np.arange(count) * PERIOD
        pg = start + np.arange(count) * (PERIOD + drift)
        return dco, pg

    def test_known_drift(self):
        for drift in (0.4 * PS, -0.4 * PS):
            with self.subTest(drift=drift):
                moves, settled = steps.settled_phase(*self.edges(drift), 4)
                show("moves (ps)", np.round(moves / PS, 4).tolist())
                np.testing.assert_allclose(moves, drift, atol=1e-4 * PS)
                self.assertFalse(settled)

    def test_still_pg_settles(self):
        moves, settled = steps.settled_phase(*self.edges(0.01 * PS), 4)
        self.assertTrue(settled)
        self.assertEqual(moves.size, 4)

    def test_wrap_past_a_dco_edge(self):
        # PG edges just before the DCO edges, drifting across them
        moves, settled = steps.settled_phase(*self.edges(0.02 * PS, start=-0.05 * PS), 4)
        np.testing.assert_allclose(moves, 0.02 * PS, atol=1e-4 * PS)
        self.assertTrue(settled)

    def test_garbled_edges_fail(self):
        dco, pg = self.edges(0.0)
        for label, args in (("nan", (dco, np.where(np.arange(pg.size) == 3, np.nan, pg))),
                            ("too few", (dco, pg[:3])), ("missing", (None, pg)),
                            ("text", ("edges", pg))):
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    steps.settled_phase(*args, 4)


class SearchTrim(unittest.TestCase):

    def curve(self, offset, step=0.009):
        """Counts of a PG `offset` off the target at code 16 and `step` a code."""
        return {code: calibrate.count(steps.N * calibrate.F_REF
                                      * (1 + offset + step * (code - 16)), calibrate.window(steps.N))
                for code in range(32)}

    def test_matches_the_binary_search(self):
        for offset in (-0.12, -0.05, -0.013, 0.0, 0.004, 0.031, 0.1):
            for step in (0.007, 0.009, 0.012):
                counts = self.curve(offset, step)
                expected = binary_trim(counts.get, GOAL)
                for start in (0, 9, 16, 27, 31):
                    with self.subTest(offset=offset, step=step, start=start):
                        used = []

                        def counted(code):
                            used.append(code)
                            return counts[code]
                        trim, failed, _ = steps.search_trim(counted, GOAL, start)
                        self.assertEqual(trim, expected)
                        self.assertEqual(failed, expected in (0, 31) and abs(
                            counts[expected] / GOAL - 1) > calibrate.TRIM_LIMIT)
                        self.assertLessEqual(len(used), steps.TRIM_RUNS)

    def test_nearer_code_in_both_orders(self):
        # Target between codes 20 and 21, nearer 20 in one case and 21 in the other
        for near, curve in ((20, {code: GOAL + 5 * (code - 20) - 1 for code in range(32)}),
                            (21, {code: GOAL + 5 * (code - 21) + 1 for code in range(32)})):
            with self.subTest(near=near):
                trim, failed, _ = steps.search_trim(curve.get, GOAL, 16)
                self.assertEqual(trim, near)
                self.assertEqual(binary_trim(curve.get, GOAL), near)
                self.assertFalse(failed)

    def test_curve_with_a_jump(self):
        curve = {code: GOAL - 100 + 5 * code + (60 if code >= 20 else 0) for code in range(32)}
        trim, _, counts = steps.search_trim(curve.get, GOAL, 16)
        show("codes counted", sorted(counts))
        self.assertEqual(trim, binary_trim(curve.get, GOAL))

    def test_few_counts_from_a_good_start(self):
        counts = self.curve(0.02)
        expected = binary_trim(counts.get, GOAL)
        used = []
        steps.search_trim(lambda code: used.append(code) or counts[code], GOAL, expected)
        show("codes counted", used)
        self.assertLessEqual(len(used), 3)

    def test_end_codes(self):
        cases = (("slow", -0.25, 31, True), ("fast", 0.25, 0, True),
                 ("just inside at 31", -0.16 + 0.003, 31, False))
        for label, offset, end, fails in cases:
            with self.subTest(label):
                counts = self.curve(offset, 0.01)
                trim, failed, _ = steps.search_trim(counts.get, GOAL, 16)
                self.assertEqual(trim, end)
                self.assertEqual(failed, fails)

    def test_falling_curve_fails(self):
        counts = {code: GOAL + 40 - 5 * code for code in range(32)}
        with self.assertRaises(sim.SimError):
            steps.search_trim(counts.get, GOAL, 16)

    def test_garbled_count_fails(self):
        for label, value in (("missing", None), ("text", "512"), ("negative", -3),
                             ("fraction", 511.5)):
            with self.subTest(label):
                with self.assertRaises(sim.SimError):
                    steps.search_trim(lambda code: value, GOAL, 16)


class LockCode(unittest.TestCase):

    def setUp(self):
        self.want = steps.N * calibrate.F_REF
        self.base = SimpleNamespace(band=4, lock_fine=100.0,
                                    k_dco=0.0005 * self.want * calibrate.window(steps.N)
                                    / calibrate.F_REF)

    def blocks(self, offset, curvature=0.0):
        """A DCO `offset` fast at fine 100 of band 4, 0.05 % slower a code, bands 8 % apart."""
        calls = []

        def dco(band, fine, guess):
            calls.append((band, fine))
            x = fine - 100
            return self.want * (1 + offset + 0.08 * (4 - band)) * (1 - 0.0005 * x
                                                                   + curvature * x * x)
        return SimpleNamespace(dco=dco), calls

    def true_code(self, offset, curvature, band=4):
        codes = np.linspace(-0.5, 255.5, 200001)
        x = codes - 100
        f = (1 + offset + 0.08 * (4 - band)) * (1 - 0.0005 * x + curvature * x * x)
        return float(codes[np.argmin(np.abs(f - 1))])

    def test_near_code_takes_one_count(self):
        blocks, calls = self.blocks(0.003)
        band, code, _ = steps.lock_code(blocks, self.base, log=lambda *_: None)
        self.assertEqual((band, len(calls)), (4, 1))
        self.assertAlmostEqual(code, 106.0, delta=0.3)

    def test_far_code_takes_a_second_count(self):
        for offset in (0.05, -0.045):
            with self.subTest(offset=offset):
                blocks, calls = self.blocks(offset, curvature=2e-7)
                band, code, _ = steps.lock_code(blocks, self.base, log=lambda *_: None)
                true = self.true_code(offset, 2e-7)
                first = 100 + offset / 0.0005
                show("counts at, code, true code", (calls, round(code, 2), round(true, 2)))
                self.assertEqual((band, len(calls)), (4, 2))
                self.assertLess(abs(code - true), 1.0)
                self.assertLess(abs(code - true), abs(first - true) / 3)

    def test_off_the_fine_range_moves_band(self):
        for offset, side in ((0.11, 1), (-0.11, -1), (0.3, 1)):
            with self.subTest(offset=offset):
                blocks, calls = self.blocks(offset)
                found, code, _ = steps.lock_code(blocks, self.base, log=lambda *_: None)
                show("counts at, band, code", (calls, found, round(code, 1)))
                self.assertEqual(np.sign(found - 4), side)
                self.assertEqual(calls[1][1], 128)
                self.assertTrue(0 <= code <= 255)
                self.assertAlmostEqual(code, self.true_code(offset, 0.0, found), delta=0.5)
                self.assertLessEqual(len(calls), 4)

    def test_no_band_fails(self):
        blocks, _ = self.blocks(20.0)
        with self.assertRaises(calibrate.CalibrationError):
            steps.lock_code(blocks, self.base, log=lambda *_: None)


if __name__ == "__main__":
    unittest.main(verbosity=2)
