"""Datasheet margin table on made-up runs"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import margins  # noqa: E402

SPECS = [
    {"name": "range_low", "figure": "dco.f_low_ghz", "max": 2.0, "unit": "GHz"},
    {"name": "loop_bandwidth", "figure": "model.bandwidth_mhz", "min": 4.0, "max": 6.0},
    {"name": "power", "figure": "loop.power_mw", "max": 32, "corners": ["tt"]},
]


def run_folder(root: Path, logs: dict) -> Path:
    """A signoff run folder whose benches printed the given lines at each corner."""
    for (bench, corner), text in logs.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


class Margins(unittest.TestCase):
    def test_margin_sides(self):
        print("\n  margin against one or two limits", flush=True)
        self.assertAlmostEqual(margins.margin(SPECS[0], 1.78), 0.22)
        self.assertAlmostEqual(margins.margin(SPECS[1], 5.5), 0.5)
        self.assertAlmostEqual(margins.margin(SPECS[1], 6.2), -0.2)

    def test_worst_printed_value(self):
        print("\n  worst of the printed values, missing corners left empty", flush=True)
        with tempfile.TemporaryDirectory() as temporary:
            folder = run_folder(Path(temporary), {
                ("dco", "tt"): "# sweep\nf_low_ghz = 1.27\n",
                ("dco", "ss_hot"): "f_low_ghz = 0.82\nf_low_ghz = 1.9\n",
                ("model", "tt"): "bandwidth_mhz = 5.9\nbandwidth_mhz = 4.2\n",
                ("loop", "tt"): "power_mw = 2.95\n",
            })
            found = margins.values(folder, SPECS)
        self.assertEqual(found[("range_low", "ss_hot")], 1.9)
        self.assertEqual(found[("loop_bandwidth", "tt")], 5.9)
        self.assertNotIn(("range_low", "ff_cold"), found)

        text = margins.table(SPECS, [("1×", found)])
        self.assertIn("| range_low | ≤ 2 | GHz | 1.27 | 1.9 | no figure | 0.1 (corners with a figure) |",
                      text)
        self.assertIn("| power | ≤ 32 |  | 2.95 | (not judged) | (not judged) | 29.1 |", text)

    def test_parameters(self):
        print("\n  least, typical and largest figure over the corners", flush=True)
        figures = {("range_low", "tt"): 1.27, ("range_low", "ss_hot"): 0.82,
                   ("range_low", "ff_cold"): 1.77, ("loop_bandwidth", "ss_hot"): 6.4,
                   ("loop_bandwidth", "tt"): 7.2, ("power", "tt"): 3.0}
        text = margins.parameters(SPECS, figures)
        self.assertIn("| range_low | 0.82 | 1.27 | 1.77 | GHz | ≤ 2 | dco |", text)
        self.assertIn("| loop_bandwidth | 6.4 | 7.2 | 7.2 (no figure at ff_cold) |  | 4 to 6 | model |",
                      text)
        self.assertIn("| power | 3 | 3 | 3 |  | ≤ 32 | loop |", text)
        self.assertIn("| range_low | no figure | no figure | no figure |",
                      margins.parameters(SPECS, {}))

    def test_missing_markers_stop(self):
        print("\n  a datasheet without the markers stops the tables", flush=True)
        with self.assertRaises(SystemExit):
            margins.replace_between("no markers here", margins.PARAMETERS_BEGIN,
                                    margins.PARAMETERS_END, "", Path("datasheet.md"))

    def test_missing_run_stops(self):
        print("\n  a folder with no run stops the table", flush=True)
        with tempfile.TemporaryDirectory() as temporary:
            with self.assertRaises(SystemExit):
                margins.values(Path(temporary), SPECS)


if __name__ == "__main__":
    unittest.main()
