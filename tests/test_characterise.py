"""Measurements of the model's characterisation on made-up records"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cicla import calibrate, characterise, sim  # noqa: E402

GHZ = 1e9
VDD = 0.7
CODES = (0, 64, 128, 192, 255)


def show(label, value):
    print(f"    {label}: {value}", flush=True)


def clock(time, edges_at):
    """Clock between 0 and VDD whose rising crossings of VDD/2 fall on the phase function
    edges_at(time) passing whole numbers."""
    return VDD / 2 + VDD / 2 * np.tanh(8 * np.sin(2 * np.pi * edges_at(time)))


def ring(frequency, code_period):
    """Frequency (Hz) of a ring whose period grows by code_period (s) a fine code."""
    return lambda code: 1 / (1 / frequency + code_period * np.asarray(code, dtype=float))


class SteadyFrequency(unittest.TestCase):
    TIME = np.arange(0, 6e-9, 0.5e-12)

    def test_known_clock(self):
        wave = clock(self.TIME, lambda t: 3.2 * GHZ * t)
        frequency = characterise.steady_frequency(self.TIME, wave, VDD / 2, 1e-9, 6)
        show("frequency (GHz)", frequency / GHZ)
        self.assertAlmostEqual(frequency / GHZ, 3.2, places=4)

    def test_start_up_is_skipped(self):
        # Four slow periods, then 4 GHz from 1 ns on
        phase = lambda t: np.where(t < 1e-9, 4 * t / 1e-9, 4 + 4 * GHZ * (t - 1e-9))
        wave = clock(self.TIME, phase)
        frequency = characterise.steady_frequency(self.TIME, wave, VDD / 2, 1.05e-9, 6)
        self.assertAlmostEqual(frequency / GHZ, 4.0, places=4)
        # A slow clock still leaves two edges out
        slow = clock(self.TIME, lambda t: 1.5 * GHZ * t)
        with self.assertRaises(ValueError):
            characterise.steady_frequency(self.TIME, slow, VDD / 2, 0.0, 6)
        self.assertAlmostEqual(characterise.steady_frequency(self.TIME, slow, VDD / 2, 0.0, 5)
                               / GHZ, 1.5, places=4)

    def test_drifting_clock_fails(self):
        # The frequency falls by 2 % over the record
        phase = lambda t: 3 * GHZ * t * (1 - 0.01 * t / 6e-9)
        with self.assertRaises(ValueError):
            characterise.steady_frequency(self.TIME, clock(self.TIME, phase), VDD / 2, 0.5e-9, 6)

    def test_short_record_fails(self):
        wave = clock(self.TIME, lambda t: 1 * GHZ * t)
        with self.assertRaises(ValueError):
            characterise.steady_frequency(self.TIME, wave, VDD / 2, 1e-9, 6)

    def test_garbled_wave_fails(self):
        wave = clock(self.TIME, lambda t: 3 * GHZ * t)
        wave[100] = float("nan")
        with self.assertRaises(ValueError):
            characterise.steady_frequency(self.TIME, wave, VDD / 2, 0.5e-9, 6)


class Gain(unittest.TestCase):
    def test_gain_error_of_a_ring(self):
        # Period linear in code: the chord over 64 codes is off the local gain by about
        # 2 * 32 * a / T at the ends of each interval
        tune = ring(4.2 * GHZ, 0.08e-12)
        dense = np.arange(0, 256, 16)
        dense[-1] = 255
        worst, at, residual = characterise.gain_error(CODES, tune(CODES), dense, tune(dense))
        expected = 2 * 31.5 * 0.08e-12 * 4.2 * GHZ
        show("worst gain error (%), code, residual", (round(100 * worst, 3), at, residual))
        self.assertAlmostEqual(abs(worst), expected, delta=0.15 * expected)
        self.assertLess(residual, 1e-9)

    def test_gain_error_finds_a_bad_entry_in_either_half(self):
        # One table entry 0.3 % high bends the gain of both its intervals by about a quarter
        tune = ring(4.0 * GHZ, 0.05e-12)
        dense = np.arange(0, 256, 16)
        dense[-1] = 255
        for bad in (1, 3):
            with self.subTest(bad=bad):
                table = tune(CODES).copy()
                table[bad] *= 1.003
                worst, at, _ = characterise.gain_error(CODES, table, dense, tune(dense))
                show("bad code, worst at, error (%)", (CODES[bad], at, round(100 * worst, 2)))
                self.assertGreater(abs(worst), 0.08)
                self.assertLessEqual(abs(at - CODES[bad]), 64)

    def test_noisy_dense_codes_show_in_the_residual(self):
        tune = ring(4.0 * GHZ, 0.05e-12)
        dense = np.arange(0, 256, 16)
        dense[-1] = 255
        scatter = 1 + 0.001 * np.where(np.arange(dense.size) % 2, 1, -1)
        _, _, residual = characterise.gain_error(CODES, tune(CODES), dense, tune(dense) * scatter)
        self.assertAlmostEqual(residual, 0.001, delta=0.0002)

    def test_short_dense_span_fails(self):
        dense = np.array([0, 32, 64, 96, 128, 160, 200])
        with self.assertRaises(ValueError):
            characterise.gain_error(CODES, [5, 4, 3, 2, 1], dense, np.arange(7, 0, -1))

    def test_garbled_table_fails(self):
        with self.assertRaises(ValueError):
            characterise.gain_error(CODES, [5, 4, float("nan"), 2, 1], CODES, [5, 4, 3, 2, 1])


class WarmUp(unittest.TestCase):
    def test_copy_of_the_first_point_is_a_warm_up(self):
        first = characterise.Point(8, 160, 0, 3.2e-10)
        self.assertTrue(characterise.warm_up([first, characterise.Point(8, 160, 0)]))
        self.assertFalse(characterise.warm_up([first, characterise.Point(8, 160, 2)]))
        self.assertFalse(characterise.warm_up([first]))


class Codes(unittest.TestCase):
    # Three bands, band 0 fastest, each falling 10 % over its fine range
    TABLE = [[f * (1 - 0.1 * c / 255) for c in CODES] for f in (4.4 * GHZ, 4.1 * GHZ, 3.8 * GHZ)]

    def test_band_nearest_mid_range(self):
        band, code = characterise.lock_code(self.TABLE, CODES, 4.0 * GHZ)
        show("band, code", (band, round(code, 2)))
        self.assertEqual(band, 1)
        self.assertAlmostEqual(np.interp(code, CODES, self.TABLE[1]) / GHZ, 4.0)

    def test_band_order_does_not_matter(self):
        # The same choice with the bands listed the other way round
        reverse = self.TABLE[::-1]
        band, _ = characterise.lock_code(reverse, CODES, 4.0 * GHZ)
        self.assertEqual(band, 1)
        band, _ = characterise.lock_code(self.TABLE, CODES, 3.65 * GHZ)
        self.assertEqual(band, 2)
        band, _ = characterise.lock_code(reverse, CODES, 3.65 * GHZ)
        self.assertEqual(band, 0)

    def test_no_band_fails(self):
        with self.assertRaises(ValueError):
            characterise.lock_code(self.TABLE, CODES, 5.0 * GHZ)

    def test_rising_band_fails(self):
        table = [list(reversed(self.TABLE[0]))] + self.TABLE[1:]
        with self.assertRaises(ValueError):
            characterise.lock_code(table, CODES, 4.0 * GHZ)

    def test_target_bands(self):
        middle = [4.4 * GHZ, 4.1 * GHZ, 3.8 * GHZ]
        self.assertEqual(characterise.target_bands(middle, [3.5 * GHZ], 0.1), [2])
        self.assertEqual(characterise.target_bands(middle, [3.65 * GHZ, 4.45 * GHZ], 0.05),
                         [0, 2])
        with self.assertRaises(ValueError):
            characterise.target_bands(middle, [2.0 * GHZ], 0.1)
        with self.assertRaises(ValueError):
            characterise.target_bands([4.4 * GHZ, float("nan")], [4.0 * GHZ], 0.1)


class Tables(unittest.TestCase):
    def test_fill_is_linear_in_period(self):
        tune = ring(4.2 * GHZ, 0.08e-12)
        found = {(band, fine): float(tune(fine)) * (1 - 0.1 * band)
                 for band in range(3) for fine in (0, 128, 255)}
        found[(1, 64)] = float(tune(64)) * 0.9
        found[(2, 192)] = float(tune(192)) * 0.8
        table, mask = characterise.fill_table(found, bands=3)
        show("band 0 (GHz)", np.round(table[0] / GHZ, 4))
        np.testing.assert_allclose(table[0], tune(CODES), rtol=1e-9)
        self.assertEqual(mask[0], [True, False, True, False, True])
        self.assertEqual(mask[1], [True, True, True, False, True])

    def test_fill_takes_the_shape_of_the_nearest_whole_band(self):
        found = {(band, fine): (5 - band) * GHZ * (1 - 0.1 * fine / 255)
                 for band in (2, 3) for fine in CODES}
        found[(3, 128)] *= 1.01
        found.update({(0, 128): 6 * GHZ, (1, 128): 5 * GHZ, (4, 128): 1.5 * GHZ,
                      (4, 255): 1.4 * GHZ})
        table, mask = characterise.fill_table(found, bands=5)
        show("bands 0 and 4 (GHz)", (np.round(table[0] / GHZ, 4), np.round(table[4] / GHZ, 4)))
        shape_2 = np.array([found[(2, fine)] for fine in CODES]) / found[(2, 128)]
        shape_3 = np.array([found[(3, fine)] for fine in CODES]) / found[(3, 128)]
        np.testing.assert_allclose(table[0], 6 * GHZ * shape_2)
        np.testing.assert_allclose(table[4][:3], 1.5 * GHZ * shape_3[:3])
        self.assertAlmostEqual(1 / table[4][3], (1 / 1.5 + 1 / 1.4) / 2 / GHZ, delta=1e-3 / GHZ)
        self.assertEqual(table[4][4], 1.4 * GHZ)
        self.assertEqual(mask[4], [False, False, True, False, True])

    def test_missing_middle_or_garbled_point_fails(self):
        found = {(0, 0): 4 * GHZ, (0, 255): 3.6 * GHZ}
        with self.assertRaises(ValueError):
            characterise.fill_table(found, bands=1)
        found[(0, 128)] = float("nan")
        with self.assertRaises(ValueError):
            characterise.fill_table(found, bands=1)
        with self.assertRaises(ValueError):
            characterise.fill_table({(0, 128): 4 * GHZ, (1, 128): 3 * GHZ}, bands=2)

    def test_replica_interpolated_and_copied(self):
        table = np.array([[4.0 * GHZ - 1e6 * c for c in CODES] for _ in range(32)])
        found = {(5, 0): table[5][0] * 1.02, (5, 128): table[5][2] * 1.00,
                 (5, 255): table[5][4] * 0.98, (9, 128): table[9][2] * 1.05}
        rows, mask = characterise.replica_table(table, found)
        show("band 5", [round(r, 4) for r in rows[5]])
        self.assertAlmostEqual(rows[5][0], 1.02)
        self.assertAlmostEqual(rows[5][1], 1.01)
        self.assertAlmostEqual(rows[5][4], 0.98)
        self.assertEqual(rows[9], [1.05] * 5)
        self.assertEqual(rows[0], rows[5])
        self.assertEqual(rows[31], rows[9])
        self.assertAlmostEqual(rows[7][0], (1.02 + 1.05) / 2)
        self.assertAlmostEqual(rows[8][4], 0.98 + 0.75 * (1.05 - 0.98))
        self.assertEqual(mask[5], [True, False, True, False, True])
        self.assertEqual(mask[0], [False] * 5)

    def test_replica_without_points_fails(self):
        with self.assertRaises(ValueError):
            characterise.replica_table(np.ones((32, 5)) * GHZ, {})

    def test_sessions_keep_the_order(self):
        points = [characterise.Point(band, fine) for band in (31, 30, 29) for fine in (255, 0)]
        sessions = characterise.chains(points)
        show("sessions", [[(p.band, p.fine) for p in chain] for chain in sessions])
        self.assertEqual([(p.band, p.fine) for p in sessions[0]],
                         [(31, 255), (31, 0), (29, 255), (29, 0)])
        self.assertEqual([(p.band, p.fine) for p in sessions[1]], [(30, 255), (30, 0)])
        for chain in sessions:
            self.assertEqual(chain[0].period, characterise.SLOWEST_PERIOD)
            self.assertTrue(all(p.period == 0 for p in chain[1:]))


class Logs(unittest.TestCase):
    def test_cleared_warning_is_dropped_point_by_point(self):
        text = "\n".join([
            "Warning: singular matrix:  check nodes a and b", "Initial Transient Solution",
            "dco point 0 band 31 fine 255",
            "Warning: singular matrix:  check nodes a and b", "dco point 1 band 31 fine 128"])
        kept = characterise.drop_solved_warnings(text)
        show("kept", kept.replace("\n", " | "))
        self.assertEqual(kept.count("singular"), 1)
        self.assertLess(kept.index("singular"), kept.index("point 1"))
        self.assertGreater(kept.index("singular"), kept.index("point 0"))
        with self.assertRaises(sim.SimError):
            sim.check_log(kept, "made-up")

    def test_point_without_operating_point_is_left_out(self):
        text = "\n".join([
            "Initial Transient Solution", "pg point 0 band 4 fine 104 trim 0",
            "Error: Transient op failed, timestep too small",
            "Error: no such vector v(ck_pg)", "pg point 1 band 4 fine 104 trim 2",
            "Initial Transient Solution", "pg point 2 band 4 fine 104 trim 4"])
        failed, kept = characterise.failed_points(text)
        show("failed points", failed)
        self.assertEqual(failed, [1])
        self.assertNotIn("Error", kept)
        self.assertEqual(kept.count("pg point"), 3)
        sim.check_log(kept, "made-up")

    def test_other_errors_stay(self):
        text = "pg point 0 band 4 fine 104 trim 0\nError: no such vector v(ck_pg)\n" \
               "pg point 1 band 4 fine 104 trim 2"
        failed, kept = characterise.failed_points(text)
        self.assertEqual(failed, [])
        with self.assertRaises(sim.SimError):
            sim.check_log(kept, "made-up")

    def test_warning_at_the_end_stays(self):
        kept = characterise.drop_solved_warnings("pg point 0 band 3 fine 0\n"
                                                 "Warning: singular matrix: node x")
        self.assertIn("singular", kept)


    def test_exit_after_a_failed_last_point_is_accepted(self):
        closing = ["Error: incomplete or empty netlist",
                   '       or no ".plot", ".print", or ".fourier" lines in batch mode;',
                   "no simulations run!"]
        text = "\n".join([
            "Initial Transient Solution", "pg point 0 band 8 fine 160 trim 0",
            "Error: Transient op failed, timestep too small",
            "pg point 1 band 8 fine 160 trim 2"] + closing)
        failed, kept = characterise.failed_points(text)
        rest = characterise.last_point_stop(1, kept, failed)
        show("failed points", failed)
        self.assertEqual(failed, [1])
        self.assertIsNotNone(rest)
        sim.check_log(rest, "made-up")

    def test_exit_after_a_solved_last_point_fails(self):
        closing = ["Error: incomplete or empty netlist",
                   '       or no ".plot", ".print", or ".fourier" lines in batch mode;',
                   "no simulations run!"]
        text = "\n".join([
            "Initial Transient Solution", "pg point 0 band 8 fine 160 trim 0",
            "Error: Transient op failed, timestep too small",
            "pg point 1 band 8 fine 160 trim 2", "Initial Transient Solution",
            "pg point 2 band 8 fine 160 trim 4"] + closing)
        failed, kept = characterise.failed_points(text)
        self.assertEqual(failed, [1])
        self.assertIsNone(characterise.last_point_stop(1, kept, failed))
        self.assertIsNone(characterise.last_point_stop(2, kept, [2]))

class Adler(unittest.TestCase):
    def test_known_lock_range(self):
        detune = np.array([-0.03, -0.015, 0.0, 0.015, 0.03])
        for sign in (1, -1):
            with self.subTest(sign=sign):
                phase = 1.2 + sign * np.arcsin(detune / 0.045)
                lock_range, zero, fitted, residual = characterise.adler_fit(detune, phase)
                show("lock range, phase at zero, sign", (round(lock_range, 5), round(zero, 4),
                                                         fitted))
                self.assertAlmostEqual(lock_range, 0.045, delta=0.0005)
                self.assertAlmostEqual(zero, 1.2, places=3)
                self.assertEqual(fitted, sign)
                self.assertLess(residual, 1e-3)

    def test_double_range_is_told_apart(self):
        detune = np.array([-0.03, -0.01, 0.01, 0.03])
        narrow = characterise.adler_fit(detune, np.arcsin(detune / 0.04))[0]
        wide = characterise.adler_fit(detune, np.arcsin(detune / 0.08))[0]
        self.assertAlmostEqual(wide / narrow, 2.0, delta=0.05)

    def test_flat_phase_fails(self):
        with self.assertRaises(ValueError):
            characterise.adler_fit([-0.02, 0.0, 0.02], [1.0, 1.0, 1.0])

    def test_too_few_or_garbled_points_fail(self):
        for detune, phase in (([0.01, 0.02], [0.1, 0.2]), ([0.01, float("nan"), 0.03],
                                                            [0.1, 0.2, 0.3]),
                              ([0.01, 0.01, 0.01], [0.1, 0.2, 0.3])):
            with self.subTest(detune=detune):
                with self.assertRaises(ValueError):
                    characterise.adler_fit(detune, phase)


class LockPhase(unittest.TestCase):
    TIME = np.arange(0, 5e-9, 0.25e-12)

    def test_known_phase(self):
        for share in (0.25, 0.6):
            with self.subTest(share=share):
                dco = clock(self.TIME, lambda t: 4 * GHZ * t)
                pg = clock(self.TIME, lambda t: 4 * GHZ * t - share)
                locked, difference, phase = characterise.lock_phase(self.TIME, dco, pg, VDD / 2)
                show("locked, phase (deg)", (locked, round(math.degrees(phase), 2)))
                self.assertTrue(locked)
                self.assertAlmostEqual(phase / (2 * math.pi), share, places=3)
                self.assertLess(abs(difference), 1e-4)

    def test_beat_is_not_locked(self):
        dco = clock(self.TIME, lambda t: 4 * GHZ * t)
        pg = clock(self.TIME, lambda t: 4.1 * GHZ * t)
        locked, difference, _ = characterise.lock_phase(self.TIME, dco, pg, VDD / 2)
        self.assertFalse(locked)
        self.assertAlmostEqual(difference, 4.0 / 4.1 - 1, places=3)

    def test_stopped_output_fails(self):
        dco = clock(self.TIME, lambda t: 4 * GHZ * t)
        with self.assertRaises(ValueError):
            characterise.lock_phase(self.TIME, dco, np.zeros(self.TIME.size), VDD / 2)


class TdcEdges(unittest.TestCase):
    PERIOD = 250e-12

    def pairs(self, errors):
        anchors = 100e-12 + self.PERIOD * np.arange(12)
        return [anchors + k * self.PERIOD / 8 + errors[k] for k in range(8)]

    def test_known_edges(self):
        errors = np.array([0, 1, -2, 0.5, 0, 3, 0, -1]) * 1e-12
        found, periods = characterise.edge_errors(self.pairs(errors), self.PERIOD)
        show("edges (ps)", np.round(found * 1e12, 3))
        np.testing.assert_allclose(found, errors - errors.mean(), atol=1e-15)
        self.assertGreaterEqual(periods, 10)

    def test_period_guess_leaves_the_edges(self):
        errors = np.array([0, 1, -2, 0.5, 0, 3, 0, -1]) * 1e-12
        found, _ = characterise.edge_errors(self.pairs(errors), 1.05 * self.PERIOD)
        np.testing.assert_allclose(found, errors - errors.mean(), atol=1e-15)

    def test_common_delay_is_no_error(self):
        found, _ = characterise.edge_errors(self.pairs(np.full(8, 7e-12)), self.PERIOD)
        np.testing.assert_allclose(found, 0, atol=1e-15)

    def test_swapped_pair_is_seen(self):
        pairs = self.pairs(np.zeros(8))
        pairs[2], pairs[3] = pairs[3], pairs[2]
        found, _ = characterise.edge_errors(pairs, self.PERIOD)
        self.assertGreater(np.max(np.abs(found)), 25e-12)

    def test_missing_pair_fails(self):
        with self.assertRaises(ValueError):
            characterise.edge_errors(self.pairs(np.zeros(8))[:7], self.PERIOD)


class Points(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "points.spice"

    def tearDown(self):
        self.folder.cleanup()

    def test_lists_written(self):
        characterise.write_points(self.path, [characterise.Point(31, 255, 16, 1e-9),
                                              characterise.Point(30, 0, 3)])
        text = self.path.read_text()
        show("points", text.replace("\n", " | "))
        self.assertIn("let point_count = 2", text)
        self.assertIn("compose band_list values 31 30 30", text)
        self.assertIn("compose trim_list values 16 3 3", text)
        self.assertIn("compose period_list values 1.000000e-09 0.000000e+00 0.000000e+00", text)
        self.assertIn("compose start_list values 0 0 0", text)

    def test_lone_point_is_a_list(self):
        characterise.write_points(self.path, [characterise.Point(4, 104, 16, 2.5e-10, 1)])
        text = self.path.read_text()
        self.assertIn("let point_count = 1", text)
        self.assertIn("compose fine_list values 104 104", text)

    def test_bad_points_fail(self):
        for points in ([], [characterise.Point(32, 0, 16, 1e-9)],
                       [characterise.Point(3, 256, 16, 1e-9)], [characterise.Point(3, 0, 16)]):
            with self.subTest(points=points):
                with self.assertRaises(ValueError):
                    characterise.write_points(self.path, points)

    def test_missing_wave_fails(self):
        with self.assertRaises(sim.SimError):
            calibrate.read_wave(Path(self.folder.name) / "dco0", "v(ck_dco)")


if __name__ == "__main__":
    unittest.main()
