#!/usr/bin/env python3
"""Write start-up count cases from a pg bench run"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "startup"


def compact(text: str) -> str:
    """Put each innermost list of numbers or names on one line."""
    return re.sub(r"\[\s*([^\[\]{}]*?)\s*\]",
                  lambda match: "[" + ", ".join(part.strip() for part in match.group(1).split(","))
                  + "]", text)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("counts", type=Path, help="startup_counts.json of a pg bench run")
    parser.add_argument("--run", required=True, help="the run's folder, for the note")
    parser.add_argument("--n", type=int, nargs="+", required=True)
    args = parser.parse_args()

    data = json.loads(args.counts.read_text())
    corner = data["corner"]
    by_n = {case["n"]: case for case in data["cases"]}
    for n in args.n:
        if n not in by_n:
            print(f"# N={n} is not in {args.counts}", flush=True)
            return 1
        case = by_n[n]
        predicted = case["predicted"]
        note = (f"window counts that the pg bench read at {corner}, wire scale "
                f"{data['wire_scale']}, N = {n}, in {args.run} (schematic), written by "
                f"tests/startup/record_cases.py; {len(predicted)} of the "
                f"{len(case['dco']) + len(case['pg']['counts'])} counts came from the bench's "
                f"DCO and trim curves and the rest from runs at those codes")
        out = {"note": note, "source": f"pg bench, {corner}, {args.run}", "n": n,
               "window": case["window"], "target": case["target"], "dco": case["dco"],
               "pg": case["pg"], "from_curves": predicted, "bench_codes": case["codes"]}
        path = CASES / f"{corner}_n{n}.json"
        path.write_text(compact(json.dumps(out, indent=1)) + "\n")
        print(f"# wrote {path}: band {case['codes']['band']}, fine {case['codes']['fine']}, "
              f"trim {case['codes']['trim']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
