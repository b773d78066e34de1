#!/usr/bin/env python3
"""DCO tuning curves"""

import argparse
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = 32
BAND_LINE = re.compile(r"^# band\s+(\d+): ([0-9.]+) GHz at fine 0, ([0-9.]+) GHz at fine 255\s*$", re.M)


def read_bands(log: Path) -> dict:
    """Frequency in GHz at fine 0 and fine 255 of every band, as the dco bench printed it."""
    if not log.is_file():
        raise SystemExit(f"plot_tuning: {log} is missing")
    bands = {int(band): (float(fast), float(slow))
             for band, fast, slow in BAND_LINE.findall(log.read_text(errors="replace"))}
    if sorted(bands) != list(range(BANDS)):
        raise SystemExit(f"plot_tuning: {log} gives {len(bands)} of {BANDS} bands")
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff run folder (build/signoff/cicla)")
    parser.add_argument("--name", required=True, help="words that name the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_curves.png")
    args = parser.parse_args()

    # Read each corner's sweep
    corners = {corner: read_bands(args.run / "spec" / "dco" / corner / "command.log")
               for corner in CORNERS}

    # Draw each band as a line from fine 0 to fine 255
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.6), sharey=True)
    for axis, (corner, bands) in zip(axes, corners.items()):
        for band, (fast, slow) in bands.items():
            axis.plot([0, 255], [fast, slow], color=plt.cm.viridis(band / (BANDS - 1)), lw=1)
        axis.axhspan(2.0, 4.0, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("fine code")
        axis.set_xlim(0, 255)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DCO frequency (GHz)")
    figure.suptitle(f"DCO bands 0 (top) to 31 between their measured fine 0 and fine 255 "
                    f"frequencies, 2 to 4 GHz shaded; schematic, {args.name}",
                    fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)
    print(f"plot_tuning: wrote {args.out}")


if __name__ == "__main__":
    main()
