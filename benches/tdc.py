#!/usr/bin/env python3
"""CICLA TDC bench"""

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cicla import measure, sim  # noqa: E402

HERE = Path(__file__).resolve().parent
PERIOD = 250e-12
POSITIONS = 32
SETTLE = 700e-12
SEEDS = 16

# A flop sampled this close to its input crossing may give either code, so a position
# within it of a bin edge accepts both neighbouring codes.
GUARD = 3e-12
SIGMA_V = 0.010
NOMINAL_WINDOW = (50e-12, 200e-12)
NOMINAL_STEPS = 12
SEED_HALF_WINDOW = 4e-12
SEED_STEPS = 8
VALID = {tuple(1 if (t - k) % 8 <= 3 else 0 for k in range(8)): t for t in range(8)}
TRIAL = re.compile(r"^trial\s+(\d+)\s+at\s+(\S+)\s+clock\s+(\S+)\s+settled\s+(\S+)\s+q\s+(\S+)"
                   r"\s+crossing\s+(\S+)\s*$")


def load(path: Path) -> dict:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise sim.SimError(f"{path}: empty or garbled columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise sim.SimError(f"{path}: time is not increasing")
    return {name: data[:, k] for k, name in enumerate(names)}


def sample(time, value, at):
    return float(np.interp(at, time, value))


def decode(bits):
    """The logic's code of eight bits, or None for a bubble or an unsettled bit."""
    if None in bits:
        return None
    try:
        return measure.tdc_code(bits)
    except ValueError:
        return None


def accepted_codes(ideal, ambiguous):
    """Codes of every bit pattern reached by flipping bits within the guard band."""
    codes = set()
    for mask in range(1 << len(ambiguous)):
        bits = list(ideal)
        for n, k in enumerate(ambiguous):
            if mask >> n & 1:
                bits[k] ^= 1
        if tuple(bits) in VALID:
            codes.add(VALID[tuple(bits)])
    return codes


def analyse_sweep(waves: dict, vdd: float, aperture: float) -> dict:
    """Codes, bubbles, resolve time and kickback from the reference sweep.

    The ideal bits are the phase pairs' states at the clock edge less the aperture
    (the flop's own sampling delay, negative when it samples after the clock edge).
    """
    time = waves["time"]
    half = vdd / 2
    clock_rise = measure.crossings(time, waves["v(xtdc.clk)"], half, "rising", 0)
    clock_fall = measure.crossings(time, waves["v(xtdc.clk)"], half, "falling", 0)
    if len(clock_rise) < POSITIONS + 1:
        raise sim.SimError(f"sweep: {len(clock_rise)} clock edges, {POSITIONS + 1} needed")
    difference = [waves[f"v(ph_tdc{k})"] - waves[f"v(ph_tdc{(k + 4) % 8})"] for k in range(8)]
    pair = [measure.crossings(time, difference[k], 0.0, "rising", 0) for k in range(8)]
    pair_fall = [measure.crossings(time, difference[k], 0.0, "falling", 0) for k in range(8)]

    errors = bubbles = 0
    resolve = []
    seen = set()
    for n in range(POSITIONS):
        edge = clock_rise[n]
        instant = edge - aperture
        bits, ideal, ambiguous = [], [], []
        for k in range(8):
            level = sample(time, waves[f"v(tdc{k})"], clock_rise[n + 1] - 10e-12)
            bits.append(1 if level > half else 0)
            if min(abs(level), abs(vdd - level)) > 0.1 * vdd:
                bits[-1] = None
            last_rise = pair[k][pair[k] < instant]
            last_fall = pair_fall[k][pair_fall[k] < instant]
            if not len(last_rise) or not len(last_fall):
                raise sim.SimError("sweep: a phase pair has not crossed before the clock edge")
            ideal.append(1 if last_rise[-1] > last_fall[-1] else 0)
            nearest = np.min(np.abs(np.concatenate([pair[k], pair_fall[k]]) - instant))
            if nearest < GUARD:
                ambiguous.append(k)

            # resolve time of flop k in this cycle
            split = np.abs(waves[f"v(xtdc.xsaff{k}.sn)"] - waves[f"v(xtdc.xsaff{k}.sp)"])
            later = clock_fall[clock_fall > edge]
            stop = later[0] if len(later) else time[-1]
            window = (time > edge) & (time <= stop) & (split >= half)
            resolve.append((time[window][0] - edge) if np.any(window) else (stop - edge))

        code = decode(bits)
        good = accepted_codes(ideal, ambiguous)
        seen |= good
        phase = ((instant - pair[0][pair[0] < instant][-1]) / PERIOD) % 1.0
        if tuple(bits) not in VALID:
            bubbles += 1
        if code not in good:
            errors += 1
        bit_text = "".join("x" if b is None else str(b) for b in bits)
        print(f"# position {n:2d}: phase {phase:.4f}, bits {bit_text}, code {code}, "
              f"ideal {sorted(good)}", flush=True)
    if seen != set(range(8)):
        raise sim.SimError(f"sweep reached codes {sorted(seen)} only")

    # kickback from the undisturbed periodic edge times
    def disturbance(names):
        worst = 0.0
        for name in names:
            for rising in ("rising", "falling"):
                edges = measure.crossings(time, waves[name], half, rising, 0)
                edges = edges[edges > SETTLE]
                if len(edges) < 16:
                    raise sim.SimError(f"sweep: too few edges on {name}")
                offset = edges - PERIOD * np.round((edges - edges[0]) / PERIOD)
                worst = max(worst, float(np.max(np.abs(offset - np.median(offset)))))
        return worst

    reference = measure.crossings(time, waves["v(rs)"], half, "rising", POSITIONS)[:POSITIONS]
    return {
        "code_errors": errors,
        "bubbles": bubbles,
        "resolve_ps": max(resolve) * 1e12,
        "kickback_ps": disturbance([f"v(ph{k})" for k in range(8)]) * 1e12,
        "kickback_tap_ps": disturbance([f"v(ph_tdc{k})" for k in range(8)]) * 1e12,
        "clock_delay_ps": statistics.median(clock_rise[:POSITIONS] - reference) * 1e12,
    }


def analyse_hold(waves: dict, vdd: float) -> int:
    """Bits that leave their rail between 100 ps after a decision and the next edge."""
    time = waves["time"]
    edges = measure.crossings(time, waves["v(xtdc.clk)"], vdd / 2, "rising", 2)
    window = (time > edges[0] + 100e-12) & (time < edges[1] - 10e-12)
    failures = 0
    for k in range(8):
        level = waves[f"v(tdc{k})"][window]
        if not (np.all(level > 0.9 * vdd) or np.all(level < 0.1 * vdd)):
            failures += 1
            print(f"# hold: bit {k} leaves its rail", flush=True)
    return failures


def trials(log: Path, steps: int):
    """Source delay, clock time, resolve time and decision of each bisection trial."""
    found = []
    for line in log.read_text(errors="replace").splitlines():
        match = TRIAL.match(line.strip())
        if match:
            found.append(tuple(float(match.group(k)) for k in (2, 3, 4, 5, 6)))
    if len(found) != steps:
        raise sim.SimError(f"{log}: {len(found)} trials, {steps} expected")
    return found


def flip_point(found, vdd: float):
    """Source delay and clock time at which the flop's decision turns from 0 to 1."""
    if any(0.1 * vdd < q < 0.9 * vdd for *_, q, _ in found):
        raise sim.SimError("a flop output was still between the rails at the end of its trial")
    ones = [(delay, clock) for delay, clock, _, q, _ in found if q > vdd / 2]
    zeros = [(delay, clock) for delay, clock, _, q, _ in found if q <= vdd / 2]
    if not ones or not zeros or min(ones)[1] <= max(zeros)[1]:
        raise sim.SimError("offset search did not bracket one flip point")
    low, high = max(zeros), min(ones)
    return (low[0] + high[0]) / 2, (low[1] + high[1]) / 2


def search(corner, params: dict, work: Path, netlist: Path, window, steps: int, start=0):
    """Bisect the clock time of one flop, its latch holding q = start, in its own folder."""
    run_params = dict(params, window_lo=f"{window[0]:.6e}", window_hi=f"{window[1]:.6e}",
                      steps=steps, start=start)
    sim.prepare(work, corner, run_params, netlist=netlist)
    sim.run(HERE / "tdc_offset.sp", work)
    found = trials(work / "tdc_offset.log", steps)
    delay, clock = flip_point(found, corner.vdd)
    aperture = clock - statistics.median(crossing for *_, crossing in found)
    return delay, clock, max(settled - clock for _, clock, settled, _, _ in found), aperture


def main():
    sim.report_cpu_at_exit("tdc bench")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args()
    corner = sim.corner()
    params = {"wire_scale": args.wire_scale}

    # flop aperture and offset, nominal
    print(f"# flop offset at {corner.name}, nominal", flush=True)
    delay, nominal, resolve, aperture = search(corner, params, corner.run_dir / "nominal",
                                               corner.netlist, NOMINAL_WINDOW, NOMINAL_STEPS)
    window = (delay - SEED_HALF_WINDOW, delay + SEED_HALF_WINDOW)

    # same flop with the opposite decision stored
    print("# flop offset, nominal, latch holding 1", flush=True)
    _, other, slowest, _ = search(corner, params, corner.run_dir / "nominal_high", corner.netlist,
                                  window, SEED_STEPS, start=1)
    resolve = max(resolve, slowest)

    # sweep and hold on the whole TDC
    print("# tdc sweep and hold", flush=True)
    work = sim.prepare(corner.run_dir / "sweep", corner, params, parents=["cicla_tdc.sp"])
    sim.run(HERE / "tdc.sp", work)
    sweep = analyse_sweep(load(work / "tdc_sweep.dat"), corner.vdd, aperture)
    hold = analyse_hold(load(work / "tdc_hold.dat"), corner.vdd)

    # offset over fixed seeds
    offsets = []
    for seed in range(1, SEEDS + 1):
        work = corner.run_dir / f"seed{seed:02d}"
        work.mkdir(parents=True, exist_ok=True)
        sim.mismatch(corner.netlist, work / "mismatch.spice", ["cicla_saff"], SIGMA_V, seed)
        _, flip, slowest, _ = search(corner, params, work, work / "mismatch.spice", window, SEED_STEPS)
        if abs(flip - nominal) > SEED_HALF_WINDOW * 0.95:
            raise sim.SimError(f"seed {seed}: flip point at the edge of the search window")
        offsets.append(flip - nominal)
        resolve = max(resolve, slowest)
        print(f"# seed {seed}: offset {(flip - nominal) * 1e12:+.3f} ps", flush=True)

    sim.emit("code_errors", sweep["code_errors"])
    sim.emit("bubbles", sweep["bubbles"])
    sim.emit("hold_errors", hold)
    sim.emit("resolve_ps_worst", max(sweep["resolve_ps"], resolve * 1e12))
    sim.emit("kickback_ps", sweep["kickback_ps"])
    sim.emit("kickback_tap_ps", sweep["kickback_tap_ps"])
    sim.emit("clock_delay_ps", sweep["clock_delay_ps"])
    sim.emit("aperture_ps", aperture * 1e12)
    sim.emit("hysteresis_ps", abs(other - nominal) * 1e12)
    sim.emit("offset_sigma_ps", statistics.stdev(offsets) * 1e12)
    sim.emit("offset_worst_ps", max(abs(x) for x in offsets) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"# tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
