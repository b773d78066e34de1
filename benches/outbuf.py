#!/usr/bin/env python3
"""CICLA output buffer bench"""

import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cicla import measure, sim  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 250e-12
WINDOW = (600e-12, 1600e-12)
SEEDS = 16
SIGMA_V = 0.010


def read_columns(path: Path) -> dict:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise sim.SimError(f"{path}: empty or ragged columns")
    return {name: [float(row[k]) for row in rows] for k, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Crossing times as a list, none allowed."""
    return list(measure.crossings(time, value, level, "rising" if rising else "falling", 0))


def inside(times):
    return [t for t in times if WINDOW[0] <= t <= WINDOW[1]]


def delays(start, stop):
    """Delay from each start edge to the first stop edge after it."""
    result = []
    for edge in start:
        later = [t for t in stop if t > edge]
        if not later:
            raise sim.SimError("an input edge has no output edge after it")
        result.append(later[0] - edge)
    return result


def transitions(time, value, vdd, rising):
    """20-80 % transition times of every output edge in the window."""
    begin, end = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    starts = crossings(time, value, begin, rising)
    result = []
    for finish in inside(crossings(time, value, end, rising)):
        before = [t for t in starts if t < finish]
        if not before:
            raise sim.SimError("an output edge has no start crossing")
        result.append(finish - before[-1])
    if not result:
        raise sim.SimError("no output edge in the window")
    return result


def characterise(columns: dict, vdd: float) -> dict:
    """Edges, delays and power of one run, in ps and mW."""
    time = columns["time"]
    source, tap, out = columns["v(in)"], columns["v(tap)"], columns["v(out)"]
    figures = {}
    for sense, rising in (("rise", True), ("fall", False)):
        start = inside(crossings(time, source, vdd / 2, rising))
        if len(start) < 3:
            raise sim.SimError(f"too few {sense} edges at the input")
        edge = transitions(time, out, vdd, rising)
        figures[f"delay_{sense}"] = statistics.mean(delays(start, crossings(time, out, vdd / 2, rising)))
        figures[f"tap_{sense}"] = statistics.mean(delays(start, crossings(time, tap, vdd / 2, rising)))
        figures[f"edge_{sense}"] = max(edge)
    # average the supply current over four whole periods
    current = [(t, i) for t, i in zip(time, columns["i(vbuf)"]) if WINDOW[0] <= t <= WINDOW[0] + 4 * PERIOD]
    if len(current) < 100:
        raise sim.SimError("too few current samples for power")
    charge = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(current, current[1:]))
    figures["power_mw"] = -charge / (current[-1][0] - current[0][0]) * vdd * 1e3
    return figures


def main():
    sim.report_cpu_at_exit("outbuf bench")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args()
    corner = sim.corner()
    params = {"wire_scale": args.wire_scale}
    deck = HERE / "outbuf.sp"

    # nominal run
    print(f"# outbuf nominal at {corner.name}", flush=True)
    work = sim.prepare(corner.run_dir / "nominal", corner, params)
    sim.run(deck, work)
    nominal = characterise(read_columns(work / "outbuf.dat"), corner.vdd)

    # mismatch runs with fixed seeds
    spread = {"rise": [], "fall": []}
    for seed in range(1, SEEDS + 1):
        work = corner.run_dir / f"seed{seed:02d}"
        work.mkdir(parents=True, exist_ok=True)
        sim.mismatch(corner.netlist, work / "mismatch.spice", ["cicla_outbuf"], SIGMA_V, seed)
        sim.prepare(work, corner, params, netlist=work / "mismatch.spice")
        sim.run(deck, work)
        sample = characterise(read_columns(work / "outbuf.dat"), corner.vdd)
        for sense in spread:
            spread[sense].append(sample[f"delay_{sense}"])
        print(f"# seed {seed}: delay rise {sample['delay_rise'] * 1e12:.3f} ps, "
              f"fall {sample['delay_fall'] * 1e12:.3f} ps", flush=True)

    sim.emit("edge_20_80_ps", max(nominal["edge_rise"], nominal["edge_fall"]) * 1e12)
    sim.emit("delay_ps", max(nominal["delay_rise"], nominal["delay_fall"]) * 1e12)
    sim.emit("tap_delay_ps", max(nominal["tap_rise"], nominal["tap_fall"]) * 1e12)
    sim.emit("delay_sigma_ps", max(statistics.stdev(spread[s]) for s in spread) * 1e12)
    sim.emit("power_mw", nominal["power_mw"])


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, OSError, ValueError, KeyError) as error:
        print(f"# outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
