#!/usr/bin/env python3
"""CICLA cold start plot"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model as model  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.json"
PLOT = ROOT / "build" / "cold_start_n16.png"
COLOURS = {"BIAS": "#dddddd", "BAND": "#f6d8ae", "GAIN": "#f9e79f", "FLL": "#d5f5e3",
           "TRIM": "#d6eaf8", "PHASE": "#e8daef", "LOCKED": "#ffffff", "FAIL": "#f5b7b1"}


def draw(result: model.Result, n: int, spans: list, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = result.column("cycle").astype(int)
    rows = cycles >= model.ENABLE_CYCLE
    time_us = (cycles[rows] - model.ENABLE_CYCLE) * model.REF_PERIOD * 1e6
    offset = 100 * (result.column("f_dco")[rows] / (n * model.F_REF) - 1)
    error = result.column("e")[rows] / 2

    figure, axes = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    for axis in axes:
        for name, first, length in spans:
            axis.axvspan(first * model.REF_PERIOD * 1e6, (first + length) * model.REF_PERIOD * 1e6,
                         color=COLOURS[name], lw=0)
    # Stagger the state names, since BIAS and FLL are short
    for k, (name, first, length) in enumerate(spans):
        axes[0].text(first * model.REF_PERIOD * 1e6, 1.02 + 0.12 * (k % 2), name, fontsize=7,
                     ha="left", va="bottom", transform=axes[0].get_xaxis_transform())
    axes[0].plot(time_us, offset, lw=0.8, color="tab:blue")
    axes[0].set_ylabel("DCO offset (%)")
    axes[0].set_ylim(max(offset.min(), -60) - 2, min(offset.max(), 60) + 2)
    axes[1].step(time_us, result.column("band")[rows], lw=0.8, where="post", label="band")
    axes[1].step(time_us, result.column("trim")[rows], lw=0.8, where="post", label="trim")
    axes[1].step(time_us, result.column("fine")[rows] / 8, lw=0.8, where="post", label="fine / 8")
    axes[1].set_ylabel("code")
    axes[1].legend(fontsize=7, ncol=3, loc="upper right")
    axes[2].plot(time_us, np.clip(error, -40, 40), lw=0.6, color="tab:red")
    axes[2].set_ylabel("e (TDC steps)")
    axes[2].set_xlabel("time from enable (us)")
    locked = next((first for name, first, _ in spans if name == "LOCKED"), None)
    if locked is not None:
        axes[2].set_xlim(0, (locked + 500) * model.REF_PERIOD * 1e6)
    figure.suptitle(f"Cold start at N = {n} on the model ({result.name})", fontsize=9, y=0.995)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, nargs="?", default=PARAMS)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--work", type=Path, default=model.BUILD / "runs")
    parser.add_argument("--plot", type=Path, default=PLOT)
    arguments = parser.parse_args()

    # Run the cold start
    params = model.load_params(arguments.params)
    model.progress(f"cold start at N = {arguments.n} on {os.path.relpath(arguments.params)} "
                   f"(corner {params['corner']})")
    result = model.run(f"cold_start_n{arguments.n}", params, model.cold_start_script(arguments.n),
                       arguments.work)

    # Print the states that the logic passed
    spans = model.state_spans(result)
    print(f"{'state':8} {'from cycle':>10} {'cycles':>7} {'from us':>8}")
    for name, first, length in spans:
        print(f"{name:8} {first:10d} {length:7d} {first * model.REF_PERIOD * 1e6:8.2f}")
    locked = next((first for name, first, _ in spans if name == "LOCKED"), None)
    if locked is None:
        model.progress("no lock")
    else:
        model.progress(f"locked after {locked} cycles ({locked * model.REF_PERIOD * 1e6:.2f} us), "
                       f"band {int(result.column('band')[-1])} fine {int(result.column('fine')[-1])} "
                       f"trim {int(result.column('trim')[-1])}, {result.failures} assertion failures")

    draw(result, arguments.n, spans, arguments.plot)
    model.progress(f"lock plot written to {arguments.plot}")
    return 0 if locked is not None and result.failures == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as error:
        print(f"# cold start failed: {error}", flush=True)
        sys.exit(1)
