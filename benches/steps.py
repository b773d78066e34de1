#!/usr/bin/env python3
"""Phase step bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cicla import calibrate, measure, sim  # noqa: E402

N = 16
SEEDS = 16
SIGMA = 0.010                 # V, threshold offset per device
CELLS = ("cicla_dco", "cicla_pg", "cicla_outbuf")
DCO_PERIODS = 10              # free-running periods of a DCO count
DCO_SKIP = 4
PG_PERIODS = 10               # of a PG count, whose period settles over about four
PG_SKIP = 4
TRIM_STEP = 0.009             # nominal trim step, only to choose the next code to count
TRIM_RUNS = 8                 # counts before the trim search must have bracketed the target
BAND_CODES = 160              # fine codes in a band step, a guide only
FLL_FAR = 16                  # codes moved by the first FLL window before a second
BANDS_TRIED = 6               # bands tried when the lock code falls off the fine range
SETTLE_PERIODS = (6, 24)      # locked periods before the measurement, first try and cap
MEASURE_PERIODS = 4
SETTLE_TOLERANCE = 0.25e-12   # s a measured period, PG edges against the DCO's (0.1 %)
STEPS_PER_PERIOD = 80
DECK = Path(__file__).resolve().parent / "steps_lock.sp"


class NotSettled(sim.SimError):
    """A locked run whose PG still moves against the DCO in the measured periods"""


def mismatch(source: Path, target: Path, seed: int) -> int:
    """Copy the netlist with a threshold offset on every device of CELLS, drawn from
    numpy's generator seeded by seed. Returns the number of devices offset."""
    draw = np.random.default_rng(seed)
    found = {cell: 0 for cell in CELLS}
    inside = None
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] if words[1] in found else None
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise sim.SimError(f"{inside}/{words[0]} already has delvtrand")
            body, mark, note = line.partition("$")
            line = f"{body.rstrip()} delvtrand={draw.normal(0.0, SIGMA):.6e} {mark}{note}".rstrip()
            found[inside] += 1
        lines.append(line)
    empty = [cell for cell, devices in found.items() if not devices]
    if empty:
        raise sim.SimError(f"no devices of {', '.join(empty)} in {source}")
    target.write_text("\n".join(lines) + "\n")
    return sum(found.values())


def search_trim(counted, goal: int, start: int, step: float = TRIM_STEP,
                runs: int = TRIM_RUNS) -> tuple:
    """TRIM's outcome from as few counts as the trim curve allows.

    counted(trim) gives the PG's window count, which rises with the code. The logic's
    binary search ends on the nearer of the two codes that bracket goal, or on an end
    code, and on a monotone curve so does this search, which starts at `start` and picks
    each next code from the last count and the nominal step. Returns the code and whether
    it is an end code more than calibrate.TRIM_LIMIT off.
    """
    counts = {}
    code = min(31, max(0, start))
    width = 33
    for _ in range(runs):
        value = counted(code)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise sim.SimError(f"TRIM count at code {code} is {value!r}, not a count")
        counts[code] = int(value)
        ordered = [counts[trim] for trim in sorted(counts)]
        if any(later < earlier for earlier, later in zip(ordered, ordered[1:])):
            raise sim.SimError("the PG count falls as the trim code rises: "
                               + ", ".join(f"code {trim} {counts[trim]}" for trim in sorted(counts)))
        below = [trim for trim, value in counts.items() if value <= goal]
        above = [trim for trim, value in counts.items() if value > goal]
        low, high = (max(below) if below else -1), (min(above) if above else 32)
        if high - low == 1 or low == 31 or high == 0:
            break

        # Interpolate between the bracketing counts, or step from the last by the nominal
        # step, and halve the interval when that did not
        if below and above:
            guess = low + round((goal - counts[low]) * (high - low) / (counts[high] - counts[low]))
            if high - low > width / 2:
                guess = (low + high) // 2
        else:
            guess = code + round((goal / counts[code] - 1) / step)
        width = high - low
        code = min(high - 1, max(low + 1, guess))
    else:
        raise sim.SimError(f"TRIM did not bracket {goal} counts in {runs} counts: "
                           + ", ".join(f"code {trim} {value}" for trim, value in
                                       sorted(counts.items())))
    if high - low == 1 and low >= 0 and high <= 31:
        trim = min((low, high), key=lambda trim: (abs(counts[trim] - goal), trim))
    else:
        trim = 31 if low == 31 else 0
    failed = trim in (0, 31) and abs(counts[trim] / goal - 1) > calibrate.TRIM_LIMIT
    return trim, failed, counts


def settled_phase(dco_edges, pg_edges, periods: int, tolerance: float = SETTLE_TOLERANCE):
    """Movement (s) of the PG's edges against the DCO's over each of the last `periods`
    periods, and whether every one is within tolerance.

    Each PG edge is compared with the latest DCO edge before it, so a PG that runs at
    another frequency moves by the period difference in every period.
    """
    dco = measure._edges("DCO edges", dco_edges, 2)
    pg = measure._edges("PG edges", pg_edges, periods + 2)
    pg = pg[pg > dco[0]]
    if pg.size < periods + 1:
        raise ValueError(f"{pg.size} PG edges after the first DCO edge, {periods + 1} needed")
    offset = pg - dco[np.searchsorted(dco, pg) - 1]
    period = (dco[-1] - dco[0]) / (dco.size - 1)
    moves = np.diff(offset[-(periods + 1):])
    # An edge that slips past a DCO edge wraps the offset by one period
    moves = (moves + period / 2) % period - period / 2
    return moves, bool(np.all(np.abs(moves) <= tolerance))


def locked_run(blocks: calibrate.Blocks, cal, fine: int, name: str, settle: int):
    """One locked run with `settle` periods before the measured ones. Returns the step
    errors and the DCO period, or raises NotSettled."""
    period = 1 / (N * calibrate.F_REF)
    stop = (settle + MEASURE_PERIODS + 1) * period
    dco = {**calibrate.bits("band", cal.band, 5), **calibrate.bits("fine", fine, 8)}
    pg = {**calibrate.bits("band", cal.band, 5), **calibrate.bits("fine", fine, 8),
          **calibrate.bits("trim", cal.trim, 5), "inj_en": 1}

    def write(attempt):
        text = calibrate.wrapper("dco", dco) + calibrate.wrapper("pg", pg) + [
            f".param tstop={stop:.6e} tstart={period:.6e} tmax={period / STEPS_PER_PERIOD:.6e}",
            f".param vring_dco={blocks.supply['dco'] + 0.005 * attempt:.4f} "
            f"vring_pg={blocks.supply['pg'] + 0.005 * attempt:.4f}",
            calibrate.initial_values(attempt)]
        (blocks.work / "codes.spice").write_text("\n".join(text) + "\n")

    calibrate.start(DECK, blocks.work, name, write)
    level = blocks.where.vdd / 2
    time, reference = calibrate.read_wave(blocks.work / "wave.txt", "v(ck_dco)")
    window = time >= stop - (MEASURE_PERIODS + 0.5) * period
    dco_edges = measure.crossings(time, reference, level, "rising", minimum=2)
    dco_period = 1 / measure.frequency_from_crossings(time[window], reference[window], level,
                                                      min_periods=MEASURE_PERIODS - 1)
    edges = []
    for phase in range(8):
        _, wave = calibrate.read_wave(blocks.work / "wave.txt", f"v(out{phase})")
        edges.append(measure.crossings(time[window], wave[window], level, "rising",
                                       minimum=MEASURE_PERIODS - 1))
    _, out0 = calibrate.read_wave(blocks.work / "wave.txt", "v(out0)")
    pg_edges = measure.crossings(time, out0, level, "rising", minimum=MEASURE_PERIODS + 2)
    moves, settled = settled_phase(dco_edges, pg_edges, MEASURE_PERIODS)
    if not settled:
        raise NotSettled(f"{name}: after {settle} periods the PG still moves by up to "
                         f"{1e12 * np.max(np.abs(moves)):.3f} ps a period against the DCO")
    return measure.step_errors(edges, dco_period), dco_period


def locked_steps(blocks: calibrate.Blocks, cal, fine: int, name: str):
    """Run the PG locked to the DCO and return the step errors at the buffer outputs, the
    DCO period and the settling periods used.

    The PG pulls in within a few periods at most corners, but took about 20 at some
    crossings, so a run that has not settled is run again with the longest settle.
    """
    for settle in SETTLE_PERIODS:
        try:
            result, period = locked_run(blocks, cal, fine, f"{name}_{settle}", settle)
            return result, period, settle
        except NotSettled as error:
            if settle == SETTLE_PERIODS[-1]:
                raise sim.SimError(f"{error}, not locked") from None
            print(f"# {error}, run again with {SETTLE_PERIODS[-1]}", flush=True)


def lock_code(blocks: calibrate.Blocks, base, log=print):
    """FLL from the nominal lock code at the nominal gain: the band and fractional fine
    code where this sample's DCO runs at N x F_REF. A second window, interpolated between
    the two counts, follows a first that moved the code by more than FLL_FAR. A code off
    the fine range moves to the next band, as the logic's retry from BAND would."""
    want = N * calibrate.F_REF
    per_code = base.k_dco * calibrate.F_REF / calibrate.window(N)
    band, fine = base.band, min(255, max(0, round(base.lock_fine)))
    for _ in range(BANDS_TRIED):
        frequency = blocks.dco(band, fine, want)
        code = fine + (frequency - want) / per_code
        if 0 <= code <= 255:
            # Count again where the gain's curvature leaves the first code far off
            second = round(code)
            if abs(second - fine) > FLL_FAR:
                nearer = blocks.dco(band, second, want)
                if nearer == frequency:
                    raise calibrate.CalibrationError(f"band {band}: the DCO runs at "
                                                     f"{nearer / 1e9:.4f} GHz at fine {fine} "
                                                     f"and at fine {second}")
                code = second + (nearer - want) * (second - fine) / (frequency - nearer)
                code = min(255.0, max(0.0, code))
            return band, code, frequency
        # Step by as many bands as the code lies band steps off, about 160 fine codes each
        step = int(np.sign(code - 128) * max(1, round(abs(code - 128) / BAND_CODES)))
        step = min(31 - band, max(-band, step))
        if step == 0:
            break
        log(f"# the lock code {code:.0f} is off band {band}, try band {band + step}")
        band += step
        fine = 128
    raise calibrate.CalibrationError(f"no band within {BANDS_TRIED} of {base.band} holds "
                                     f"{want / 1e9:.3f} GHz")


def block_runs(where, work, wire_scale, netlist=None, log=print) -> calibrate.Blocks:
    """Block runs with the bench's count lengths."""
    return calibrate.Blocks(where, work, wire_scale=wire_scale, netlist=netlist, log=log,
                            periods=DCO_PERIODS, skip=DCO_SKIP, pg_periods=PG_PERIODS,
                            pg_skip=PG_SKIP)


def main() -> int:
    sim.report_cpu_at_exit("steps bench")

    # Run below the loop bench
    # signoff starts every bench at every corner at once, and the loop bench's long
    # transistor run at ff_cold sets CI's wall time, so the block benches yield to it.
    os.nice(5)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args()

    where = sim.corner()
    print(f"# steps bench at {where.name}: {where.process}, {where.vdd} V, {where.temp} C, "
          f"wire scale {args.wire_scale}, schematic, N={N}, {SEEDS} seeds at "
          f"{1e3 * SIGMA:.0f} mV", flush=True)
    goal, cycles, want = calibrate.target(N), calibrate.window(N), N * calibrate.F_REF

    # Find the band, gain and lock code on the nominal netlist
    nominal = block_runs(where, where.run_dir / "nominal", args.wire_scale)
    base = calibrate.Calibration(N)
    calibrate.find_band(nominal, base)
    calibrate.find_fine(nominal, base)
    calibrate.predict_lock_fine(base)
    start = calibrate.TRIM_MID if hasattr(calibrate, "TRIM_MID") else 16
    f_mid = nominal.pg(base.band, round(base.lock_fine), start, want)
    print(f"# nominal: band {base.band}, fine {base.fine}, lock fine {base.lock_fine:.2f}, "
          f"{base.k_dco:.3f} counts per fine code, PG at trim {start} "
          f"{100 * (f_mid / want - 1):+.2f} % off {want / 1e9:.1f} GHz, "
          f"{sim.cpu_minutes():.2f} CPU minutes", flush=True)

    rows, errors, failed = [], [], []
    for seed in range(SEEDS):
        work = where.run_dir / f"seed{seed}"
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / "mismatch.spice"
        devices = mismatch(where.netlist, netlist, seed)
        blocks = block_runs(where, work, args.wire_scale, netlist, log=lambda *_: None)
        blocks.supply = dict(nominal.supply)
        spent = sim.cpu_minutes()

        # Lock code, then TRIM there from the code the DCO's own offset suggests
        try:
            band, code, f_dco = lock_code(blocks, base)
        except calibrate.CalibrationError as error:
            failed.append(seed)
            print(f"# seed {seed}: {error}", flush=True)
            continue
        fine = round(code)
        cal = calibrate.Calibration(N, band=band, fine=fine)
        first = start + round((f_mid / want - 1) / -TRIM_STEP
                              + (code - base.lock_fine) * base.k_dco / goal / TRIM_STEP)

        def counted(trim):
            return calibrate.count(blocks.pg(band, fine, trim, want), cycles)

        cal.trim, trim_failed, counts = search_trim(counted, goal, first)
        residual = 100 * (counts[cal.trim] / goal - 1)
        if trim_failed:
            failed.append(seed)
            print(f"# seed {seed}: TRIM ends at code {cal.trim} with the PG {residual:+.2f} % "
                  f"off, which the logic takes as FAIL", flush=True)
            continue
        try:
            result, period, settle = locked_steps(blocks, cal, fine, "locked")
        except sim.SimError as error:
            failed.append(seed)
            print(f"# seed {seed}: trim {cal.trim}, {error}", flush=True)
            continue
        errors.append(result.errors)
        rows.append((seed, cal.trim, result.worst))
        steps = " ".join(f"{1e12 * step:.2f}" for step in result.steps)
        print(f"# seed {seed}: {devices} devices offset, band {band}, lock fine {code:.1f}, "
              f"DCO {100 * (f_dco / want - 1):+.2f} % at the nominal code, trim {cal.trim} "
              f"({cal.trim} codes to spare below, {31 - cal.trim} above, count "
              f"{residual:+.2f} % off, {len(counts)} counts), settled in {settle} periods, "
              f"period {1e12 * period:.2f} ps, steps {steps} ps, worst "
              f"{1e12 * result.worst:.2f} ps, {sim.cpu_minutes() - spent:.2f} CPU minutes",
              flush=True)
        sim.emit(f"trim_code_seed{seed}", cal.trim)
        sim.emit(f"step_error_max_ps_seed{seed}", 1e12 * result.worst)

    sim.emit("failed_seeds", len(failed))
    if rows:
        sim.emit("codes_spare_low", min(trim for _, trim, _ in rows))
        sim.emit("codes_spare_high", min(31 - trim for _, trim, _ in rows))
    if failed:
        if rows:
            print(f"# over the {len(rows)} seeds that locked: worst step error "
                  f"{1e12 * max(worst for _, _, worst in rows):.2f} ps, sigma "
                  f"{1e12 * float(np.std(np.concatenate(errors))):.2f} ps", flush=True)
        print(f"# seeds {' '.join(map(str, failed))} did not trim or lock, so no worst step "
              f"is given", flush=True)
        return 1
    sim.emit("step_error_max_ps", 1e12 * max(worst for _, _, worst in rows))
    sim.emit("step_sigma_ps", 1e12 * float(np.std(np.concatenate(errors))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as error:
        print(f"# steps bench failed: {error}", flush=True)
        sys.exit(1)
