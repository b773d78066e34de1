#!/usr/bin/env python3
"""OpenROAD flow of cicla_ctrl: slack at the slow and fast corners and route violations"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from cicla import sim  # noqa: E402

CORNERS = ("slow", "fast")
DESIGN = Path("asap7") / "cicla_ctrl" / "base"
SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+setup_ns\s+(\S+)\s+hold_ns\s+(\S+)\s*$")
VIOLATIONS_KEY = "detailedroute__route__drc_errors"

# A slack beyond this means OpenSTA found no path, never a real margin at 4 ns
LARGEST_SLACK_NS = 1e3


class FlowError(RuntimeError):
    """A flow run or report that can't be read"""


def parse_slack(text: str) -> dict:
    """Read the per-corner report into {corner: (setup_ns, hold_ns)}.

    Every line must parse, every corner of CORNERS must appear exactly once and
    each slack must be a finite number of plausible size.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"slack report line {number} does not parse: {line!r}")
        corner = match.group(1)
        if corner in found:
            raise FlowError(f"slack report gives corner {corner} twice")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"slack report line {number} has no number: {line!r}") from None
        for value in (setup, hold):
            if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
                raise FlowError(f"corner {corner} has no timed path (slack {value})")
        found[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"slack report lacks corner(s) {', '.join(missing)}")
    return found


def worst_slack(corners: dict) -> tuple:
    """Worst setup and worst hold slack over the corners, with the corner of each."""
    setup_corner = min(corners, key=lambda name: corners[name][0])
    hold_corner = min(corners, key=lambda name: corners[name][1])
    return (corners[setup_corner][0], setup_corner, corners[hold_corner][1], hold_corner)


def parse_violations(text: str) -> int:
    """Read the detailed router's violation count from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics do not parse: {error}") from None
    if not isinstance(metrics, dict) or VIOLATIONS_KEY not in metrics:
        raise FlowError(f"route metrics lack {VIOLATIONS_KEY}")
    value = metrics[VIOLATIONS_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give {VIOLATIONS_KEY} = {value!r}")
    return value


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


def run_flow(work: Path):
    """Run the flow from scratch in work, its log beside it."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "run.log"
    print(f"# flow: running flow/run.sh in {work}", flush=True)
    with log.open("w") as stream:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        raise FlowError("the flow stopped with exit code "
                        f"{done.returncode}; the end of {log}:\n" + "\n".join(tail))


def main():
    sim.report_cpu_at_exit("flow")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="work folder (default $SIGNOFF_DIR/flow, else build/flow/bench)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    arguments = parser.parse_args()
    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow" / "bench"

    if not arguments.reuse:
        run_flow(work)

    # Read the reports
    corners = parse_slack(read(work / "reports" / DESIGN / "cicla_slack.rpt"))
    violations = parse_violations(read(work / "logs" / DESIGN / "5_2_route.json"))
    setup, setup_corner, hold, hold_corner = worst_slack(corners)
    for name in CORNERS:
        print(f"# {name}: setup slack {corners[name][0]:.4f} ns, hold slack {corners[name][1]:.4f} ns",
              flush=True)

    sim.emit("setup_slack_ns", setup, f"worst setup slack at the {setup_corner} corner")
    sim.emit("hold_slack_ns", hold, f"worst hold slack at the {hold_corner} corner")
    sim.emit("route_violations", violations, "violations after detailed routing")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"# flow bench failed: {error}", flush=True)
        sys.exit(1)
