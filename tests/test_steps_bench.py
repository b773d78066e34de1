"""Phase step bench measurement on made-up waves"""

import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import steps  # noqa: E402
from cicla import sim  # noqa: E402

PS = 1e-12
VDD = 0.7
PERIOD = 1 / (steps.N * steps.calibrate.F_REF)


def show(label, value):
    print(f"    {label}: {value}", flush=True)


def clock(time, period, delay):
    return VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - delay) / period)


class LockedSteps(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.blocks = SimpleNamespace(work=self.work, supply={"dco": VDD, "pg": VDD},
                                      where=SimpleNamespace(vdd=VDD))
        self.cal = SimpleNamespace(band=12, trim=16)

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, offsets, pg_period=PERIOD, dco_period=PERIOD):
        """locked_steps on a wave file written in place of the ngspice run."""
        settle = steps.SETTLE_PERIODS * PERIOD
        stop = (steps.SETTLE_PERIODS + steps.MEASURE_PERIODS + 1) * PERIOD
        time = np.arange(settle, stop, 0.5 * PS)
        columns = [time, clock(time, dco_period, 3 * PS)]
        columns += [clock(time, pg_period, 20 * PS + k * pg_period / 8 + offsets[k])
                    for k in range(8)]
        names = "time v(ck_dco) " + " ".join(f"v(out{k})" for k in range(8))

        def run(deck, work, name, write):
            write(0)
            np.savetxt(work / "wave.txt", np.column_stack(columns), header=names, comments="")

        with mock.patch.object(steps.calibrate, "start", run):
            return steps.locked_steps(self.blocks, self.cal, 140, "locked")

    def test_known_offsets(self):
        offsets = np.array([0.0, 1.5, -1.0, 0.0, 2.0, 0.0, -0.5, 0.0]) * PS
        result, period = self.measure(offsets)
        show("step errors (ps)", np.round(result.errors / PS, 3).tolist())
        self.assertAlmostEqual(period / PS, PERIOD / PS, delta=1e-3)
        np.testing.assert_allclose(result.errors, np.roll(offsets, -1) - offsets, atol=0.01 * PS)
        self.assertAlmostEqual(result.worst / PS, 2.5, delta=0.01)
        self.assertIn("fine7", (self.work / "codes.spice").read_text())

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


if __name__ == "__main__":
    unittest.main(verbosity=2)
