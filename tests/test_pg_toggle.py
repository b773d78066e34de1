"""Phase of the locked PG while the fine code toggles"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pg  # noqa: E402

PERIOD = 250e-12
CYCLE = 4e-9
START = 10e-9
STOP = START + 4 * CYCLE


def edges(shift):
    dco = np.arange(0, STOP + PERIOD, PERIOD)
    return dco, dco + shift(dco)


def toggling(step):
    """The PG edge follows the DCO edge by 30 ps, and by step more in every other
    reference cycle from START."""
    def shift(time):
        odd = (np.floor((time - START) / CYCLE) % 2 == 0) & (time >= START)
        return 30e-12 + step * odd
    return shift


class Delays(unittest.TestCase):

    def test_known_movement(self):
        during, before, delay = pg.toggle_delays(*edges(toggling(0.8e-12)), START, STOP, PERIOD)
        print(f"    during {1e12 * during:.3f} ps, before {1e12 * before:.3f} ps, "
              f"delay {1e12 * delay:.2f} ps", flush=True)
        self.assertAlmostEqual(during, 0.8e-12, delta=1e-15)
        self.assertAlmostEqual(before, 0, delta=1e-15)
        self.assertAlmostEqual(delay, 30e-12, delta=1e-15)

    def test_movement_before_is_apart(self):
        def shift(time):
            return toggling(0.2e-12)(time) + 0.5e-12 * ((time < START) & (time > START - CYCLE / 2))
        during, before, _ = pg.toggle_delays(*edges(shift), START, STOP, PERIOD)
        self.assertAlmostEqual(during, 0.2e-12, delta=1e-15)
        self.assertAlmostEqual(before, 0.5e-12, delta=1e-15)

    def test_delay_near_a_whole_period(self):
        # 249.5 ps and 250.3 ps read as 249.5 ps and 0.3 ps after the preceding DCO edge
        def shift(time):
            return toggling(0.8e-12)(time) + 219.5e-12
        during, before, delay = pg.toggle_delays(*edges(shift), START, STOP, PERIOD)
        self.assertAlmostEqual(during, 0.8e-12, delta=1e-15)
        self.assertAlmostEqual(delay % PERIOD, 249.5e-12, delta=1e-15)

    def test_unlocked_or_wrapped_fails(self):
        dco, pg_edges = edges(toggling(0.8e-12))
        with self.assertRaises(pg.sim.SimError):
            pg.toggle_delays(dco, pg_edges[:-1] * 1.01, START, STOP, PERIOD)
        with self.assertRaises(pg.sim.SimError):
            pg.toggle_delays(*edges(toggling(150e-12)), START, STOP, PERIOD)
        with self.assertRaises(pg.sim.SimError):
            pg.toggle_delays(dco, pg_edges, STOP, STOP + CYCLE, PERIOD)


if __name__ == "__main__":
    unittest.main(verbosity=2)
