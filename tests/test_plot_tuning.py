"""Band lines read for the tuning plot"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_tuning  # noqa: E402


def log_text(bands):
    return "".join(f"# band {band:2d}: {6.0 - 0.15 * band:.4f} GHz at fine 0, "
                   f"{5.2 - 0.13 * band:.4f} GHz at fine 255\n" for band in bands) + "f_low_ghz = 1.2\n"


class ReadBands(unittest.TestCase):
    def test_every_band(self):
        print("\n  every band's two ends, in order", flush=True)
        with tempfile.TemporaryDirectory() as temporary:
            log = Path(temporary) / "command.log"
            log.write_text(log_text(reversed(range(32))))
            bands = plot_tuning.read_bands(log)
        self.assertEqual(sorted(bands), list(range(32)))
        self.assertAlmostEqual(bands[0][0], 6.0)
        self.assertAlmostEqual(bands[31][1], 5.2 - 0.13 * 31)

    def test_missing_band_or_file_stops(self):
        print("\n  a missing band or log stops the plot", flush=True)
        with tempfile.TemporaryDirectory() as temporary:
            log = Path(temporary) / "command.log"
            log.write_text(log_text(range(31)))
            with self.assertRaises(SystemExit):
                plot_tuning.read_bands(log)
            with self.assertRaises(SystemExit):
                plot_tuning.read_bands(Path(temporary) / "absent.log")


if __name__ == "__main__":
    unittest.main()
