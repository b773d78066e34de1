"""Tests of the model runner's parameter checks and measurements"""

import copy
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.json"
F_REF = run_model.F_REF


def second_order(frequencies, natural, damping):
    """Type II loop H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    s = 2j * math.pi * np.asarray(frequencies)
    wn = 2 * math.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def second_order_bandwidth(natural, damping):
    term = 1 + 2 * damping ** 2
    return natural * math.sqrt(term + math.sqrt(term ** 2 + 1))


def second_order_margin(natural, damping):
    """The open loop is wn^2 (1 + s 2 zeta / wn) / s^2, so PM = atan(wc * 2 zeta / wn)."""
    ratio = 2 * damping
    # |L| = 1: x^4 = 1 + (ratio x)^2 with x = wc / wn
    x = math.sqrt((ratio ** 2 + math.sqrt(ratio ** 4 + 4)) / 2)
    return math.degrees(math.atan(ratio * x)), natural * x


class ParameterFile(unittest.TestCase):

    def setUp(self):
        print(f"# {self.id().rsplit('.', 1)[-1]}", flush=True)
        self.folder = Path(tempfile.mkdtemp())
        self.params = json.loads(PARAMS.read_text())

    def write(self, params) -> Path:
        path = self.folder / "params.json"
        path.write_text(json.dumps(params))
        return path

    def test_test_input_loads(self):
        params = run_model.load_params(PARAMS)
        self.assertEqual(len(params["dco"]["freq_hz"]), 32)

    def test_missing_file_fails(self):
        with self.assertRaises(ModelError):
            run_model.load_params(self.folder / "absent.json")

    def test_garbled_json_fails(self):
        path = self.folder / "params.json"
        path.write_text(PARAMS.read_text()[:-40])
        with self.assertRaises(ModelError):
            run_model.load_params(path)

    def test_every_missing_key_fails(self):
        for section in ("dco", "pg", "tdc", "counter", "noise"):
            for key in list(self.params[section]):
                params = copy.deepcopy(self.params)
                del params[section][key]
                with self.subTest(key=f"{section}.{key}"), self.assertRaises(ModelError):
                    run_model.load_params(self.write(params))
        for key in ("corner", "source", "f_ref_hz", "dco", "noise"):
            params = copy.deepcopy(self.params)
            del params[key]
            with self.subTest(key=key), self.assertRaises(ModelError):
                run_model.load_params(self.write(params))

    def test_garbled_values_fail(self):
        cases = [
            ("dco", "freq_hz", self.params["dco"]["freq_hz"][:31]),
            ("dco", "fine_codes", [0, 128, 200]),
            ("pg", "trim_ratio", ["fast"] * 32),
            ("pg", "lock_range_frac", -0.04),
            ("tdc", "edges_ps_at_4ghz", [0.0] * 7),
            ("counter", "sync_cycles", 2.5),
            ("noise", "pg_white_ps", float("nan")),
        ]
        for section, key, value in cases:
            params = copy.deepcopy(self.params)
            params[section][key] = value
            with self.subTest(key=f"{section}.{key}"), self.assertRaises(ModelError):
                run_model.load_params(self.write(params))

    def test_model_refuses_a_missing_key(self):
        # The model's own reader must stop on a file that the runner did not check
        params = run_model.load_params(PARAMS)
        script = run_model.Script()
        script.add(10, "end")
        good = run_model.run("reader_good", params, script, self.folder)
        self.assertEqual(good.failures, 0)
        binary = run_model.build()
        folder = self.folder / "reader_good" / "params"
        noise = folder / "noise.txt"
        noise.write_text("".join(line + "\n" for line in noise.read_text().splitlines()
                                 if not line.startswith("ref_white_ps")))
        done = run_model.subprocess.run(
            [str(binary), f"+params={folder}", f"+script={self.folder / 'reader_good' / 'script.txt'}",
             f"+log={self.folder / 'log.txt'}", f"+trace={self.folder / 'trace.txt'}", "+seed=1"],
            stdout=run_model.subprocess.PIPE, stderr=run_model.subprocess.STDOUT, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("ref_white_ps", done.stdout)


class Output(unittest.TestCase):

    def setUp(self):
        print(f"# {self.id().rsplit('.', 1)[-1]}", flush=True)
        self.folder = Path(tempfile.mkdtemp())

    def test_known_output_parses(self):
        text = ("state 39 1 locked 0 lost 0 fail 0 band 16 fine 128 trim 16\n"
                "read 3502 7 49523\n"
                "ASSERT cycle 900: P advanced by 125, expected 128 +- 2\n"
                "[67820000] %Error: cicla_ctrl.sv:264: Assertion failed in cicla_model.dut: P advanced\n"
                "summary cycles 3504 assertion_failures 1\n")
        reads, changes, assertions, (cycles, failures) = run_model.parse_output("known", text)
        self.assertEqual(reads, [(3502, 7, 49523)])
        self.assertEqual(changes[0]["state"], 1)
        self.assertEqual(changes[0]["fine"], 128)
        self.assertEqual((cycles, failures), (3504, 2))
        self.assertTrue(assertions[1].startswith("LOGIC cycle 16956"))

    def test_garbled_output_fails(self):
        for text in ("state 39 1 locked 0\nsummary cycles 10 assertion_failures 0\n",
                     "read 12 x 3\nsummary cycles 10 assertion_failures 0\n",
                     "read 12 7 3\n"):
            with self.subTest(text=text), self.assertRaises(ModelError):
                run_model.parse_output("garbled", text)

    def test_garbled_log_fails(self):
        path = self.folder / "log.bin"
        np.arange(3, dtype="<f8").tofile(path)
        with self.assertRaises(ModelError):
            run_model.read_log("garbled", path)
        with self.assertRaises(ModelError):
            run_model.read_log("missing", self.folder / "absent.bin")
        np.array([1.0, float("nan")] * len(run_model.TRACE_COLUMNS), dtype="<f8").tofile(path)
        with self.assertRaises(ModelError):
            run_model.read_log("nan", path, run_model.TRACE_COLUMNS)

    def test_log_parts_join_in_order(self):
        width = len(run_model.TRACE_COLUMNS)
        first, second = self.folder / "trace.bin", self.folder / "trace.bin.1"
        np.arange(2 * width, dtype="<f8").tofile(first)
        np.arange(2 * width, 3 * width, dtype="<f8").tofile(second)
        log = run_model.read_log("parts", [first, second], run_model.TRACE_COLUMNS)
        self.assertEqual(log.shape, (3, width))
        np.testing.assert_array_equal(log[:, 0], [0, width, 2 * width])

    def test_split_output(self):
        common = "state 39 1 locked 0 lost 0 fail 0 band 16 fine 128 trim 16\nread 30 7 9\n"
        text = (common + "branch 0 100\nread 120 5 1\ndropped 150\nsummary cycles 150 assertion_failures 0\n"
                "branch 1 100\nread 120 5 2\nsummary cycles 400 assertion_failures 0\n")
        (first, drop_first), (second, drop_second) = run_model.split_output("split", text)
        self.assertEqual((drop_first, drop_second), (150, None))
        reads, _, _, (cycles, _) = run_model.parse_output("first", first)
        self.assertEqual(reads, [(30, 7, 9), (120, 5, 1)])
        self.assertEqual(cycles, 150)
        reads, changes, _, (cycles, _) = run_model.parse_output("second", second)
        self.assertEqual(reads, [(30, 7, 9), (120, 5, 2)])
        self.assertEqual((cycles, len(changes)), (400, 1))
        self.assertEqual(len(run_model.split_output("whole", common)), 1)

    def test_garbled_split_fails(self):
        for text in ("branch 0 100\nsummary cycles 1 assertion_failures 0\n",
                     "branch 1 100\nx\nbranch 0 100\ny\n",
                     "branch 0 100\nx\nbranch 1 100\ny\nbranch 1 100\nz\n"):
            with self.subTest(text=text), self.assertRaises(ModelError):
                run_model.split_output("garbled", text)
        with self.assertRaises(ModelError):
            run_model.parse_output("stray", "branch x\nsummary cycles 1 assertion_failures 0\n")

    def test_state_spans(self):
        columns = run_model.LOG_COLUMNS
        log = np.zeros((8, len(columns)))
        log[:, columns.index("cycle")] = np.arange(4, 12)
        log[:, columns.index("state")] = [0, 0, 0, 1, 1, 6, 6, 6]
        result = run_model.Result("spans", log, np.zeros((0, len(run_model.TRACE_COLUMNS))))
        self.assertEqual(run_model.state_spans(result, start=6),
                         [("BIAS", 0, 1), ("BAND", 1, 2), ("LOCKED", 3, 3)])
        with self.assertRaises(ModelError):
            run_model.state_spans(result, start=20)

    def test_script_order(self):
        script = run_model.Script()
        script.add(10, "read", 5)
        with self.assertRaises(ModelError):
            script.add(9, "read", 5)

    def test_split_run_mirrors_modulation(self):
        params = run_model.load_params(PARAMS)
        script = run_model.Script()
        script.add(10, "split")
        script.add(10, "modulate", 1.0, 10e6)
        script.add(20, "trace", 1)
        script.add(70, "trace", 0)
        script.add(71, "end")
        plus, minus = run_model.run_branches("split", params, script, self.folder)
        drive = plus.traced("modulation_ps")
        self.assertEqual(drive.size, 50)
        self.assertGreater(np.max(np.abs(drive)), 0.9)
        np.testing.assert_array_equal(plus.traced("cycle"), minus.traced("cycle"))
        np.testing.assert_allclose(minus.traced("modulation_ps"), -drive)
        self.assertEqual((plus.dropped, minus.dropped), (None, None))
        with self.assertRaises(ModelError):
            run_model.run("split_whole", params, script, self.folder)

    def test_run_stops_at_a_dropped_lock(self):
        params = run_model.load_params(PARAMS)
        script = run_model.cold_start_script(16)
        script.lines = [line for line in script.lines if line[1] not in ("read", "end")]
        at = run_model.START_CYCLE + 2000
        script.add(at, "stop_on_drop", 1)
        script.add(at + 1, "jump", 12 * 1e12 * run_model.REF_PERIOD / 128)
        script.add(at + 3000, "end")
        result = run_model.run("dropped", params, script, self.folder)
        self.assertIsNotNone(result.dropped)
        self.assertLess(result.dropped, at + 20)
        self.assertEqual(result.cycles, result.dropped)

    def test_cold_start_locks(self):
        params = run_model.load_params(PARAMS)
        rows = run_model.cold_start(params, self.folder, n_values=(16,))
        self.assertLess(rows[0]["lock_time_us"], run_model.LOCK_LIMIT_US)
        self.assertEqual(rows[0]["assertions"], 0)
        self.assertEqual(rows[0]["states"],
                         ["BIAS", "BAND", "GAIN", "FLL", "TRIM", "PHASE", "LOCKED"])


class LockIn(unittest.TestCase):

    def setUp(self):
        print(f"# {self.id().rsplit('.', 1)[-1]}", flush=True)

    def signal(self, frequency, gain, angle_deg, noise_ps=0.0, cycles=40000, seed=3):
        k = np.arange(cycles)
        phase = 2 * math.pi * frequency * k / F_REF
        modulation = np.sin(phase)
        output = gain * np.sin(phase + math.radians(angle_deg)) + 0.002 * k + 5.0
        output += np.random.default_rng(seed).normal(0, noise_ps, cycles)
        return output, modulation

    def test_known_gain_and_angle(self):
        for gain, angle in ((0.7, -40.0), (1.3, -5.0), (0.2, -120.0)):
            output, modulation = self.signal(3e6, gain, angle, noise_ps=0.5)
            value, error = run_model.lock_in(output, modulation, 3e6, 16)
            with self.subTest(gain=gain, angle=angle):
                self.assertAlmostEqual(abs(value), gain, delta=0.02)
                self.assertAlmostEqual(math.degrees(np.angle(value)), angle, delta=2.0)
                self.assertLess(error, 0.02)
                self.assertGreater(error, 0.0)

    def test_error_estimate_tracks_noise(self):
        quiet = run_model.lock_in(*self.signal(1.2e6, 1.0, -10, noise_ps=0.2), 1.2e6, 16)[1]
        loud = run_model.lock_in(*self.signal(1.2e6, 1.0, -10, noise_ps=2.0), 1.2e6, 16)[1]
        self.assertAlmostEqual(loud / quiet, 10, delta=3)

    def test_partial_periods_fail(self):
        output, modulation = self.signal(3.05e6, 1.0, 0)
        with self.assertRaises(ModelError):
            run_model.lock_in(output, modulation, 3.05e6, 16)

    def test_bad_input_fails(self):
        output, modulation = self.signal(3e6, 1.0, 0)
        output[100] = float("nan")
        with self.assertRaises(ModelError):
            run_model.lock_in(output, modulation, 3e6, 16)
        with self.assertRaises(ModelError):
            run_model.lock_in(output[:-1], modulation, 3e6, 16)
        with self.assertRaises(ModelError):
            run_model.lock_in(np.zeros(40000), np.zeros(40000), 3e6, 16)

    def test_output_timing_sign(self):
        # An output that advances by less than 8N steps a cycle falls behind: late, positive
        n = 16
        phase = 8 * n * np.arange(100) - 0.01 * np.arange(100)
        timing = run_model.output_timing_ps(phase, n)
        step_ps = 1e12 / F_REF / (8 * n)
        self.assertAlmostEqual(timing[-1] - timing[0], 0.99 * step_ps, places=6)

    def test_continuous_error(self):
        # R = P + (e - 1)/2; the error is R less the counted phase, wrapped
        log = np.zeros((3, len(run_model.LOG_COLUMNS)))
        columns = run_model.LOG_COLUMNS
        log[:, columns.index("P")] = [10, 508, 3]
        log[:, columns.index("e")] = [49, -1, 7]
        log[:, columns.index("P_model")] = [10.4, 507.7, 1027.0]
        result = run_model.Result("known", log, np.zeros((0, len(run_model.TRACE_COLUMNS))))
        error = run_model._continuous_error(result, np.ones(3, dtype=bool))
        np.testing.assert_allclose(error, [23.6, -0.7, 3.0], atol=1e-9)


class Response(unittest.TestCase):

    def setUp(self):
        print(f"# {self.id().rsplit('.', 1)[-1]}", flush=True)
        self.frequencies = np.array(run_model.TRANSFER_FREQUENCIES)

    def test_first_order(self):
        corner = 4.2e6
        transfer = 1 / (1 + 1j * self.frequencies / corner)
        self.assertAlmostEqual(run_model.bandwidth(self.frequencies, transfer) / corner, 1, delta=0.02)
        margin, crossover = run_model.phase_margin(self.frequencies, transfer)
        self.assertAlmostEqual(margin, 90, delta=0.5)
        self.assertAlmostEqual(crossover / corner, 1, delta=0.02)

    def test_second_order(self):
        for natural, damping in ((2.4e6, 0.8), (3.0e6, 0.6), (1.6e6, 1.2)):
            transfer = second_order(self.frequencies, natural, damping)
            expected_margin, expected_crossover = second_order_margin(natural, damping)
            expected_bandwidth = second_order_bandwidth(natural, damping)
            margin, crossover = run_model.phase_margin(self.frequencies, transfer)
            with self.subTest(natural=natural, damping=damping):
                self.assertAlmostEqual(run_model.bandwidth(self.frequencies, transfer)
                                       / expected_bandwidth, 1, delta=0.03)
                self.assertAlmostEqual(margin, expected_margin, delta=2.0)
                self.assertAlmostEqual(crossover / expected_crossover, 1, delta=0.03)

    def test_lagging_loop_has_less_margin(self):
        # One cycle of extra delay takes 360 f T degrees at the crossover
        natural, damping = 2.4e6, 0.8
        transfer = second_order(self.frequencies, natural, damping)
        loop = transfer / (1 - transfer) * np.exp(-2j * math.pi * self.frequencies / F_REF)
        delayed = loop / (1 + loop)
        base, crossover = run_model.phase_margin(self.frequencies, transfer)
        margin, _ = run_model.phase_margin(self.frequencies, delayed)
        self.assertAlmostEqual(base - margin, 360 * crossover / F_REF, delta=1.5)

    def test_no_crossing_fails(self):
        transfer = 1 / (1 + 1j * self.frequencies / 100e6)
        with self.assertRaises(ModelError):
            run_model.bandwidth(self.frequencies, transfer)

    def test_garbled_response_fails(self):
        transfer = 1 / (1 + 1j * self.frequencies / 4e6)
        with self.assertRaises(ModelError):
            run_model.bandwidth(self.frequencies[::-1], transfer)
        broken = transfer.copy()
        broken[3] = np.nan
        with self.assertRaises(ModelError):
            run_model.phase_margin(self.frequencies, broken)
        with self.assertRaises(ModelError):
            run_model.bandwidth(self.frequencies[:5], transfer)


class Worst(unittest.TestCase):

    def setUp(self):
        print(f"# {self.id().rsplit('.', 1)[-1]}", flush=True)

    def test_bandwidth_furthest_from_target(self):
        for values, worst in (([4.2e6, 5.9e6], 4.2e6), ([3e6, 6e6], 3e6), ([5.1e6, 6.5e6], 6.5e6)):
            for order in (values, values[::-1]):
                with self.subTest(order=order):
                    self.assertEqual(run_model.worst_bandwidth(order), worst)

    def test_margin_smallest(self):
        for order in ([61.0, 57.5, 66.0], [66.0, 57.5, 61.0]):
            self.assertEqual(run_model.worst_margin(order), 57.5)

    def test_lock_time_largest(self):
        rows = [{"n": 8, "lock_time_us": 5.1}, {"n": 16, "lock_time_us": 3.2}]
        self.assertEqual(run_model.worst_lock_time(rows), 5.1)
        self.assertEqual(run_model.worst_lock_time(rows[::-1]), 5.1)

    def test_missing_values_fail(self):
        with self.assertRaises(ModelError):
            run_model.worst_lock_time([{"n": 8, "lock_time_us": None}, {"n": 9, "lock_time_us": 3}])
        with self.assertRaises(ModelError):
            run_model.worst_bandwidth([])
        with self.assertRaises(ModelError):
            run_model.worst_margin([60.0, float("nan")])


if __name__ == "__main__":
    unittest.main()
