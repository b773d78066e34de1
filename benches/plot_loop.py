#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def read(path: Path) -> dict:
    """Columns of one per-cycle CSV written by the loop bench."""
    if not path.exists():
        raise SystemExit(f"plot_loop: {path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_loop: {path} holds no cycles")
    columns = {}
    for name in ("cycle", "state", "e", "fine_level"):
        if name not in rows[0]:
            raise SystemExit(f"plot_loop: {path} has no column {name}")
        try:
            columns[name] = [float(row[name]) for row in rows]
        except ValueError as error:
            raise SystemExit(f"plot_loop: {path}: {error}") from None
    return columns


def closed(columns: dict) -> list:
    """Indices of the cycles in which the filter ran (e is never 0 there)."""
    return [index for index, error in enumerate(columns["e"]) if error != 0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="the loop bench's run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "lock_transient.png")
    args = parser.parse_args()

    settling = read(args.run_dir / "loop_settling.csv")
    transistor = read(args.run_dir / "loop_transistor.csv")
    print(f"# plot_loop: {len(settling['cycle'])} settling and "
          f"{len(transistor['cycle'])} transistor cycles from {args.run_dir}")

    # Place the transistor run after the settling run on one cycle axis
    shift = settling["cycle"][-1] + 10
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=100)
    for columns, offset, label, colour in ((settling, 0, "settling run (behavioural)", "C0"),
                                          (transistor, shift, "transistor run", "C3")):
        used = closed(columns)
        cycles = [columns["cycle"][index] + offset for index in used]
        top.step(cycles, [columns["e"][index] / 2 for index in used], where="post",
                 color=colour, label=label)
        bottom.step(cycles, [columns["fine_level"][index] for index in used], where="post",
                    color=colour)
    for axis in (top, bottom):
        axis.axvline(shift - 5, color="0.6", linestyle=":")
        axis.grid(alpha=0.3)
    top.axhspan(-1.5, 1.5, color="0.85", zorder=0)
    top.set_ylabel("phase error (TDC steps)")
    bottom.set_ylabel("fine code (8.8)")
    bottom.set_xlabel("reference cycle (transistor run placed after the settling run)")
    top.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"Loop bench, {args.corner}, schematic: python3 benches/loop.py via "
                    f"signoff sim loop --corner {args.corner}", fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"# plot_loop: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
