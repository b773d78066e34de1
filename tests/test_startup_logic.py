"""Start-up steps of the benches against cicla_ctrl on recorded counts"""

import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "startup"))
from cicla import calibrate  # noqa: E402
from cases import Case, CaseError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "startup"
BENCH = ROOT / "tests" / "startup" / "tb_startup.sv"
WORK = ROOT / "build" / "startup_logic"
RTL = [ROOT / line.strip() for line in (ROOT / "rtl" / "cicla_ctrl.f").read_text().splitlines()
       if line.strip()]

# Cases that must be present: the ff_cold N = 13 counts that once held the benches' FLL in a
# limit cycle, both ends of the band range, and N = 8, 14 and 16 from bench runs
REQUIRED = ("ff_cold_n13", "band0_fine0", "band0_mid", "band31_fine255", "band31_miss",
            "tt_n8", "tt_n14", "tt_n16")

STATES = {5: "PHASE", 7: "FAIL"}
CAUSES = {0: "none", 1: "band", 2: "pinned", 3: "trim", 4: "gain"}
RESULT = re.compile(r"^RESULT (.*)$", re.MULTILINE)


def show(text):
    print(f"    {text}", flush=True)


def python_steps(case: Case) -> dict:
    return calibrate.startup(case.n, case.dco_count, case.pg_count)


def parse_result(text: str) -> dict:
    """The testbench's RESULT line as numbers; a missing or partial line fails."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise AssertionError(f"{len(found)} RESULT lines in the testbench output")
    fields = {}
    for word in found[0].split():
        key, _, value = word.partition("=")
        if not value.lstrip("-").isdigit():
            raise AssertionError(f"RESULT field {word!r} is not a number")
        fields[key] = int(value)
    need = {"state", "cause", "retried", "band", "preset", "gain_index", "fine", "trim",
            "windows", "errors"}
    if not need <= set(fields):
        raise AssertionError(f"RESULT lacks {sorted(need - set(fields))}")
    return fields


class Logic:
    """cicla_ctrl built once in Icarus, run once a case."""

    def __init__(self):
        # A missing simulator fails the test, never skips it
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise AssertionError("iverilog or vvp is not installed")
        WORK.mkdir(parents=True, exist_ok=True)
        self.binary = WORK / "tb_startup.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_startup",
                               "-o", str(self.binary), *map(str, RTL), str(BENCH)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (WORK / "build.log").write_text(done.stdout)
        if done.returncode != 0:
            raise AssertionError(f"iverilog failed, see {WORK / 'build.log'}")

    def run(self, case: Case, pg_band: int, pg_fine: int) -> tuple:
        folder = WORK / case.name
        folder.mkdir(parents=True, exist_ok=True)
        dco, pg = case.tables(pg_band, pg_fine)
        (folder / "dco.hex").write_text("\n".join(dco) + "\n")
        (folder / "pg.hex").write_text("\n".join(pg) + "\n")
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+dco={folder / 'dco.hex'}",
                               f"+pg={folder / 'pg.hex'}", f"+n={case.n}", f"+pg_band={pg_band}",
                               f"+pg_fine={pg_fine}"],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (folder / "run.log").write_text(done.stdout)
        if done.returncode != 0:
            raise AssertionError(f"vvp exited with {done.returncode}, see {folder / 'run.log'}")
        return parse_result(done.stdout), done.stdout


class SameCodes(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print(f"# building cicla_ctrl and {BENCH.name} in Icarus", flush=True)
        cls.logic = Logic()

    def test_required_cases_present(self):
        names = sorted(path.stem for path in CASES.glob("*.json"))
        show(f"cases: {' '.join(names)}")
        missing = [name for name in REQUIRED if name not in names]
        self.assertEqual(missing, [], f"missing cases in {CASES}")

    def test_every_case(self):
        paths = sorted(CASES.glob("*.json"))
        self.assertTrue(paths, f"no cases in {CASES}")
        for path in paths:
            with self.subTest(case=path.stem):
                self.check_case(Case(path))

    def check_case(self, case: Case):
        print(f"# {case.name}: N = {case.n}, target {case.target} over {case.window} cycles, "
              f"{case.source}", flush=True)
        expect = python_steps(case)
        band = expect.get("band", 16)
        fine = expect.get("fine", 128)
        if case.model is None:
            band, fine = case.pg_band, case.pg_fine
        got, _ = self.logic.run(case, band, fine)
        show("python: " + " ".join(f"{key} {value}" for key, value in expect.items()
                                   if key != "n"))
        show("logic:  " + " ".join(f"{key} {value}" for key, value in got.items()))
        self.assertEqual(got["errors"], 0, "the testbench reported errors")
        self.assertEqual(STATES.get(got["state"], f"state {got['state']}"), expect["state"])
        self.assertEqual(CAUSES.get(got["cause"]), expect["cause"])
        for key in ("band", "preset", "gain_index", "fine", "trim"):
            if key in expect:
                self.assertEqual(got[key], expect[key], f"{key} differs")


class Cases(unittest.TestCase):

    def write(self, folder, text):
        path = Path(folder) / "case.json"
        path.write_text(text)
        return path

    def table(self, **change):
        data = {"note": "test", "source": "test", "n": 16, "window": 32, "target": 512,
                "dco": [[16, 128, 520], [17, 128, 500]],
                "pg": {"band": 16, "fine": 128, "counts": [[16, 510]]}}
        data.update(change)
        return json.dumps(data)

    def test_table_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            case = Case(self.write(folder, self.table()))
            show(f"band 16 fine 128 counts {case.dco_count(16, 128)}")
            self.assertEqual(case.dco_count(17, 128), 500)
            self.assertEqual(case.pg_count(16, 128, 16), 510)
            with self.assertRaises(CaseError):
                case.dco_count(18, 128)
            with self.assertRaises(CaseError):
                case.pg_count(16, 129, 16)
            dco, pg = case.tables(16, 128)
            self.assertEqual(len(dco), 8192)
            self.assertEqual(dco[16 * 256 + 128], f"{520:04x}")
            self.assertEqual(dco[0], "ffff")
            self.assertEqual(pg[16], f"{510:04x}")

    def test_model_counts(self):
        # 4 GHz at band 0, fine 0 counts exactly 512 over 32 cycles
        text = json.dumps({"note": "test", "source": "test", "n": 16, "model": {
            "top_hz": 4.0e9, "band_step": 0.07, "fine_span": 0.09, "pg_ratio": 1.0,
            "trim_step": 0.01}})
        with tempfile.TemporaryDirectory() as folder:
            case = Case(self.write(folder, text))
            self.assertEqual(case.dco_count(0, 0), 512)
            self.assertEqual(case.dco_count(1, 0), 478)
            self.assertEqual(case.pg_count(0, 0, 17), 517)
            self.assertEqual(case.pg_count(0, 0, 15), 506)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(CaseError):
                Case(Path(folder) / "absent.json")
            bad = [
                "{",
                "[]",
                self.table(n=17),
                self.table(n="16"),
                self.table(window=33),
                self.table(dco=[[16, 128]]),
                self.table(dco=[[16, 256, 500]]),
                self.table(dco=[[16, 128, 500], [16, 128, 501]]),
                self.table(dco=[[16, 128, 3000]]),
                self.table(dco=[[16, 128, 500.5]]),
                self.table(pg={"band": 16, "fine": 128}),
                self.table(pg={"band": 16, "fine": 128, "counts": [[32, 500]]}),
                json.dumps({"note": "x", "source": "x", "n": 16}),
                json.dumps({"note": "x", "source": "x", "n": 16, "model": {"top_hz": 4e9}}),
            ]
            for text in bad:
                with self.subTest(text=text[:60]):
                    with self.assertRaises(CaseError):
                        Case(self.write(folder, text))

    def test_result_line_missing_or_partial_fails(self):
        good = ("RESULT state=5 cause=0 retried=0 band=3 preset=100 gain_index=4 fine=99 "
                "trim=16 windows=20 cycles=900 errors=0")
        self.assertEqual(parse_result(good)["fine"], 99)
        for text in ("", good.replace(" fine=99", ""), good.replace("=99", "=x"),
                     good + "\n" + good):
            with self.assertRaises(AssertionError):
                parse_result(text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
