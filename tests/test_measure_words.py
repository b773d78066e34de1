"""Phase word, slip and lock measurements"""

import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from cicla import measure  # noqa: E402


def show(label, value):
    print(f"    {label}: {value}", flush=True)


def thermometer(position):
    """SAFF bits at a reference edge `position` steps after a ph0 edge: phase k is
    high from k to k+4 steps into each period."""
    return [1 if (position - k) % 8 < 4 else 0 for k in range(8)]


def counter_copies(position, shift=0.0):
    """cnt_a and cnt_b for a reference edge at `position` steps, with the counted
    clock rising at 8*m + shift and falling at 8*m + 4 + shift (count m after edge m).

    cnt_b is the count after the first rising edge after the reference, cnt_a the
    count after the last rising edge before the first falling edge after it.
    """
    after_rise = math.floor((position - shift) / 8) + 1
    after_fall = math.floor((position - shift - 4) / 8) + 1
    return after_fall % 64, after_rise % 64


class TdcCode(unittest.TestCase):

    def test_every_code(self):
        for code in range(8):
            with self.subTest(code=code):
                self.assertEqual(measure.tdc_code(thermometer(code + 0.5)), code)

    def test_integer_bit_order(self):
        # Bit k of the integer is tdc k, so 0b00001111 ends at tdc3
        self.assertEqual(measure.tdc_code(0b00001111), 3)
        self.assertEqual(measure.tdc_code(0b11100001), 0)
        self.assertEqual(measure.tdc_code(0b11110000), 7)
        self.assertEqual(measure.tdc_code(np.int64(0b00011110)), 4)

    def test_sequence_order(self):
        self.assertEqual(measure.tdc_code([1, 1, 1, 1, 0, 0, 0, 0]), 3)
        self.assertEqual(measure.tdc_code([0, 0, 0, 0, 1, 1, 1, 1]), 7)
        self.assertEqual(measure.tdc_code((True, False, False, False, False, True, True, True)), 0)

    def test_bubbles_and_garbage_raise(self):
        cases = {
            "all zero": [0] * 8,
            "all one": [1] * 8,
            "two groups": [1, 1, 0, 0, 1, 1, 0, 0],
            "five ones": [1, 1, 1, 1, 1, 0, 0, 0],
            "three ones": [1, 1, 1, 0, 0, 0, 0, 0],
            "a single one": [1, 0, 0, 0, 0, 0, 0, 0],
            "seven bits": [1, 1, 1, 1, 0, 0, 0],
            "nine bits": [1, 1, 1, 1, 0, 0, 0, 0, 0],
            "a two": [2, 1, 1, 1, 0, 0, 0, 0],
            "NaN": [1, 1, 1, float("nan"), 0, 0, 0, 0],
            "missing": None,
            "text": "11110000",
            "integer too large": 256,
            "negative integer": -1,
            "empty": [],
        }
        for label, bits in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.tdc_code(bits)


class PhaseWord(unittest.TestCase):

    def test_known_words(self):
        bits = {code: thermometer(code + 0.5) for code in range(8)}
        cases = [
            (0, 5, 9, 40),      # cnt_a
            (1, 5, 9, 41),      # cnt_a
            (2, 9, 6, 42),      # cnt_b - 1
            (5, 9, 6, 45),      # cnt_b - 1
            (6, 6, 9, 46),      # cnt_a - 1
            (7, 6, 9, 47),      # cnt_a - 1
            (3, 10, 0, 507),    # cnt_b - 1 wraps to 63
            (7, 0, 1, 511),     # cnt_a - 1 wraps to 63
            (0, 63, 0, 504),
        ]
        for code, cnt_a, cnt_b, word in cases:
            with self.subTest(code=code, cnt_a=cnt_a, cnt_b=cnt_b):
                self.assertEqual(measure.phase_word(bits[code], cnt_a, cnt_b), word)

    def test_follows_a_sliding_reference(self):
        # P equals the reference position in whole steps, for counting edges up to
        # 1.9 steps early or late against the TDC wrap
        positions = np.arange(0, 1100, 1 / 16)
        for shift in (-1.9, -1.0, 0.0, 1.0, 1.9):
            with self.subTest(shift=shift):
                wrong = 0
                for position in positions:
                    cnt_a, cnt_b = counter_copies(position, shift)
                    word = measure.phase_word(thermometer(position), cnt_a, cnt_b)
                    wrong += word != math.floor(position) % 512
                self.assertEqual(wrong, 0)
        show("positions per shift", positions.size)

    def test_breaks_beyond_two_steps(self):
        # The same sweep with the count 2.5 steps late must go wrong somewhere
        wrong = 0
        for position in np.arange(0, 64, 1 / 16):
            cnt_a, cnt_b = counter_copies(position, 2.5)
            wrong += measure.phase_word(thermometer(position), cnt_a, cnt_b) != math.floor(position)
        self.assertGreater(wrong, 0)

    def test_bad_counts_raise(self):
        bits = thermometer(3.5)
        for cnt_a, cnt_b in ((64, 0), (0, 64), (-1, 0), (0, -1), (2.5, 0), (None, 0),
                             (0, float("nan")), ("3", 0)):
            with self.subTest(cnt_a=cnt_a, cnt_b=cnt_b):
                with self.assertRaises(ValueError):
                    measure.phase_word(bits, cnt_a, cnt_b)
        with self.assertRaises(ValueError):
            measure.phase_word([1, 0, 1, 0, 1, 0, 1, 0], 1, 1)


class Slips(unittest.TestCase):

    # Reference sliding by 1/16 step per cycle on 4 output periods
    ADVANCE = 8 * 4 + 1 / 16

    def sweep(self, cycles=256, start=3.3):
        positions = start + self.ADVANCE * np.arange(cycles)
        return (np.floor(positions) % 512).astype(int)

    def test_clean_sweep(self):
        words = self.sweep()
        result = measure.slips(words, self.ADVANCE)
        show("slips over a clean sweep of 256", result.count)
        self.assertEqual(result, (0, []))

    def test_slips_found_anywhere(self):
        for cycle in (0, 100, 255):
            for jump in (8, -8, 2, -2):
                with self.subTest(cycle=cycle, jump=jump):
                    words = self.sweep()
                    words[cycle] = (words[cycle] + jump) % 512
                    self.assertEqual(measure.slips(words, self.ADVANCE), (1, [cycle]))

    def test_lost_count_persists(self):
        # A count lost at cycle 200 leaves every later word 8 steps behind
        words = self.sweep()
        words[200:] = (words[200:] - 8) % 512
        result = measure.slips(words, self.ADVANCE)
        self.assertEqual(result.cycles, list(range(200, 256)))

    def test_tolerance(self):
        words = self.sweep()
        words[50] = (words[50] + 1) % 512
        self.assertEqual(measure.slips(words, self.ADVANCE, tolerance=2.0).count, 0)
        self.assertEqual(measure.slips(words, self.ADVANCE, tolerance=0.5).count, 1)

    def test_wrong_advance_slips(self):
        words = self.sweep()
        for advance in (self.ADVANCE - 1 / 16, self.ADVANCE + 1 / 16, -self.ADVANCE):
            with self.subTest(advance=advance):
                self.assertGreater(measure.slips(words, advance).count, 50)

    def test_bad_input_raises(self):
        words = self.sweep()
        cases = {
            "missing": (None, self.ADVANCE, 1.0),
            "empty": ([], self.ADVANCE, 1.0),
            "single": (words[:1], self.ADVANCE, 1.0),
            "word 512": (np.append(words, 512), self.ADVANCE, 1.0),
            "negative word": (np.append(words, -1), self.ADVANCE, 1.0),
            "fractional word": (np.append(words, 3.5), self.ADVANCE, 1.0),
            "NaN word": (np.append(words, np.nan), self.ADVANCE, 1.0),
            "NaN advance": (words, float("nan"), 1.0),
            "missing advance": (words, None, 1.0),
            "tolerance below half a step": (words, self.ADVANCE, 0.4),
        }
        for label, (record, advance, tolerance) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.slips(record, advance, tolerance)


class PAdvance(unittest.TestCase):

    def locked(self, n_div=16, cycles=40, start=500, seed=3):
        jitter = np.random.default_rng(seed).integers(-1, 2, cycles)
        return (start + 8 * n_div * np.arange(cycles) + jitter) % 512

    def test_clean_run(self):
        for n_div in (8, 11, 16):
            with self.subTest(n_div=n_div):
                self.assertEqual(measure.p_advance_errors(self.locked(n_div), n_div), (0, []))

    def test_one_bad_word(self):
        # A word 3 steps off breaks the advance into it and out of it
        words = (500 + 128 * np.arange(40)) % 512
        words[5] = (words[5] + 3) % 512
        self.assertEqual(measure.p_advance_errors(words, 16), (2, [5, 6]))

    def test_limits_both_signs(self):
        # Offset the last word, then the first, by up to 3 steps either way
        base = (500 + 128 * np.arange(10)) % 512
        for offset, misses in ((2, 0), (-2, 0), (3, 1), (-3, 1)):
            with self.subTest(offset=offset):
                words = base.copy()
                words[9] = (words[9] + offset) % 512
                self.assertEqual(measure.p_advance_errors(words, 16).count, misses)
        words = base.copy()
        words[0] = (words[0] - 3) % 512
        self.assertEqual(measure.p_advance_errors(words, 16), (1, [1]))

    def test_wrong_n(self):
        words = self.locked(16)
        self.assertEqual(measure.p_advance_errors(words, 15).count, 39)
        self.assertEqual(measure.p_advance_errors(words, 8).count, 39)

    def test_bad_input_raises(self):
        words = self.locked()
        cases = {
            "missing": (None, 16),
            "empty": ([], 16),
            "single": (words[:1], 16),
            "word 512": (np.append(words, 512), 16),
            "fractional word": (np.append(words, 1.5), 16),
            "NaN": (np.append(words, np.nan), 16),
            "zero N": (words, 0),
            "fractional N": (words, 12.5),
            "N of 64": (words, 64),
        }
        for label, (record, n_div) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.p_advance_errors(record, n_div)
        with self.assertRaises(ValueError):
            measure.p_advance_errors(words, 16, tolerance=-1)


class LockedCycles(unittest.TestCase):

    def test_trailing_run(self):
        self.assertEqual(measure.locked_cycles([5, 4, 1, -1, 0.5, -0.9], 1), 4)
        self.assertEqual(measure.locked_cycles([1, 1, 1, 7, 1, 1], 3), 2)
        self.assertEqual(measure.locked_cycles([-1, 3, 3, -3, 1], 3), 5)

    def test_sign_ignored(self):
        # A large negative error at the end ends the run, as a positive one does
        self.assertEqual(measure.locked_cycles([1, 1, 1, -5], 3), 0)
        self.assertEqual(measure.locked_cycles([1, 1, 1, 5], 3), 0)
        self.assertEqual(measure.locked_cycles([-5, 1, 1, 1], 3), 3)

    def test_limit_is_inclusive(self):
        self.assertEqual(measure.locked_cycles([9, 3.0, -3.0], 3), 2)
        self.assertEqual(measure.locked_cycles([9, 3.001, -3.0], 3), 1)

    def test_bad_input_raises(self):
        cases = {
            "missing": (None, 3),
            "empty": ([], 3),
            "NaN": ([1, float("nan"), 1], 3),
            "two-dimensional": ([[1, 2], [3, 4]], 3),
            "negative limit": ([1, 1], -1),
            "NaN limit": ([1, 1], float("nan")),
            "missing limit": ([1, 1], None),
        }
        for label, (errors, limit) in cases.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    measure.locked_cycles(errors, limit)


if __name__ == "__main__":
    unittest.main(verbosity=2)
