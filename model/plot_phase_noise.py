#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import noise_budget as nb  # noqa: E402

COLOURS = {"dco": "tab:blue", "pg": "tab:orange", "reference": "tab:green",
           "limit_cycle": "tab:red", "total": "black"}
LABELS = {"dco": "DCO, 1 - H", "pg": "PG under injection", "reference": "reference, H",
          "limit_cycle": "TDC and fine-code limit cycle (model)"}
BINS_PER_DECADE = 20


def log_bins(frequency, values, per_decade=BINS_PER_DECADE):
    """Mean of a dense spectrum in log-spaced bins, for a readable line."""
    frequency = np.asarray(frequency)
    values = np.asarray(values)
    edges = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]),
                        int(per_decade * np.log10(frequency[-1] / frequency[0])) + 1)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if inside.any():
            centres.append(np.sqrt(low * high))
            means.append(values[inside].mean())
    return np.array(centres), np.array(means)


def draw(table: dict, target: Path, series_note: str = "", run: str = ""):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Read the saved budget
    corner = nb._key(table, "corner", "saved noise")
    budget = nb._key(table, "budget", "saved noise")
    grid = np.asarray(nb._key(budget, "grid_hz", "budget"))
    spectra = {name: np.asarray(values) for name, values in
               nb._key(budget, "spectra", "budget").items()}
    cycle_f, cycle_l = log_bins(nb._key(budget, "limit_cycle_hz", "budget"),
                                nb._key(budget, "limit_cycle", "budget"))
    jitter = nb._key(budget, "jitter_ps", "budget")
    with_noise = nb._key(budget, "series_with_noise", "budget")
    total = sum(spectra.values())
    if not with_noise:
        total = total + np.interp(np.log(grid), np.log(cycle_f), cycle_l)

    # Draw each source
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in ("dco", "pg", "reference"):
        axes.semilogx(grid, 10 * np.log10(spectra[name]), color=COLOURS[name],
                      label=f"{LABELS[name]}, {jitter[name]:.2f} ps")

    # Draw the model's output in lock, which holds every source when its noise was on
    if with_noise:
        label = (f"model in lock{series_note}, all sources, {budget['series_ps']:.2f} ps "
                 f"(limit cycle beyond the rest {jitter['limit_cycle']:.2f} ps)")
        total_label = "DCO, PG and reference"
    else:
        label = f"{LABELS['limit_cycle']}{series_note}, {jitter['limit_cycle']:.2f} ps"
        total_label = "all four"
    axes.semilogx(cycle_f, 10 * np.log10(cycle_l), color=COLOURS["limit_cycle"], label=label)

    # Draw the sum and the free-running DCO
    axes.semilogx(grid, 10 * np.log10(total), color=COLOURS["total"], linewidth=2,
                  label=f"sum of {total_label}")
    free = nb.load_phase_noise(table, "dco")
    axes.semilogx(grid, free.dbc(grid, table["f_out_hz"]), color=COLOURS["dco"],
                  linestyle=":", label="DCO free-running")

    axes.set_xlim(grid[0], grid[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 4 GHz (dBc/Hz)")
    axes.set_title(f"CICLA phase noise at 4 GHz, {corner}, schematic, estimated from ISF and "
                   f".noise\nintegrated 10 kHz to 100 MHz: {budget['total_ps']:.2f} ps rms, "
                   f"loop bandwidth {budget['bandwidth_hz'] / 1e6:.1f} MHz", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.99, 0.01, "model/plot_phase_noise.py" + (f", {run}" if run else ""),
                fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(target)
    pyplot.close(figure)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", type=Path, help="results written by the noise budget")
    parser.add_argument("--out", type=Path, default=HERE.parent / "doc" / "phase_noise.png")
    parser.add_argument("--series-note", default="",
                        help="where the model's series came from, added to its legend entry")
    parser.add_argument("--run", default="", help="the run that made the results, printed on "
                        "the plot")
    args = parser.parse_args()
    print(f"# drawing {args.out} from {args.results}", flush=True)
    if not args.results.exists():
        raise nb.BudgetError(f"{args.results} is missing")
    note = f" ({args.series_note})" if args.series_note else ""
    draw(json.loads(args.results.read_text()), args.out, note, args.run)
    print(f"# wrote {args.out}, {args.out.stat().st_size // 1024} kB", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (nb.BudgetError, ValueError, KeyError) as error:
        print(f"# plot failed: {error}", flush=True)
        sys.exit(1)
