#!/usr/bin/env python3
"""Phase step bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cicla import calibrate, measure, sim  # noqa: E402

N = 16
SEEDS = 16
SIGMA = 0.010                 # V, threshold offset per device
CELLS = ("cicla_dco", "cicla_pg", "cicla_outbuf")
TRIM_PERIODS = 10             # free-running periods of a trim count
TRIM_SKIP = 4
SETTLE_PERIODS = 10           # locked periods before the measurement
MEASURE_PERIODS = 6
STEPS_PER_PERIOD = 80
DECK = Path(__file__).resolve().parent / "steps_lock.sp"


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


def locked_steps(blocks: calibrate.Blocks, cal: calibrate.Calibration, fine: int, name: str):
    """Run the PG locked to the DCO and return the step errors at the buffer outputs."""
    period = 1 / (N * calibrate.F_REF)
    stop = (SETTLE_PERIODS + MEASURE_PERIODS + 1) * period
    settle = SETTLE_PERIODS * period
    dco = {**calibrate.bits("band", cal.band, 5), **calibrate.bits("fine", fine, 8)}
    pg = {**calibrate.bits("band", cal.band, 5), **calibrate.bits("fine", fine, 8),
          **calibrate.bits("trim", cal.trim, 5), "inj_en": 1}

    def write(attempt):
        text = calibrate.wrapper("dco", dco) + calibrate.wrapper("pg", pg) + [
            f".param tstop={stop:.6e} tstart={settle:.6e} tmax={period / STEPS_PER_PERIOD:.6e}",
            f".param vring_dco={blocks.supply['dco'] + 0.005 * attempt:.4f} "
            f"vring_pg={blocks.supply['pg'] + 0.005 * attempt:.4f}",
            calibrate.initial_values(attempt)]
        (blocks.work / "codes.spice").write_text("\n".join(text) + "\n")

    calibrate.start(DECK, blocks.work, name, write)
    level = blocks.where.vdd / 2
    time, reference = calibrate.read_wave(blocks.work / "wave.txt", "v(ck_dco)")
    dco_period = 1 / measure.frequency_from_crossings(time, reference, level, skip=1,
                                                      min_periods=MEASURE_PERIODS - 2)
    edges = []
    for phase in range(8):
        _, wave = calibrate.read_wave(blocks.work / "wave.txt", f"v(out{phase})")
        edges.append(measure.crossings(time, wave, level, "rising", minimum=MEASURE_PERIODS - 2))
    pg_period = (edges[0][-1] - edges[0][0]) / (edges[0].size - 1)
    if abs(pg_period / dco_period - 1) > 1e-3:
        raise sim.SimError(f"{name}: the PG runs at {1e12 * pg_period:.2f} ps against the "
                           f"DCO's {1e12 * dco_period:.2f} ps, not locked")
    return measure.step_errors(edges, dco_period), dco_period


def main() -> int:
    sim.report_cpu_at_exit("steps bench")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args()

    where = sim.corner()
    print(f"# steps bench at {where.name}: {where.process}, {where.vdd} V, {where.temp} C, "
          f"wire scale {args.wire_scale}, schematic, N={N}, {SEEDS} seeds at "
          f"{1e3 * SIGMA:.0f} mV", flush=True)

    # Find the band, gain and lock code on the nominal netlist
    nominal = calibrate.Blocks(where, where.run_dir / "nominal", wire_scale=args.wire_scale)
    base = calibrate.Calibration(N)
    calibrate.find_band(nominal, base)
    calibrate.find_fine(nominal, base)
    calibrate.find_lock_fine(nominal, base)
    print(f"# nominal: band {base.band}, fine {base.fine}, lock fine {base.lock_fine:.2f}, "
          f"{base.k_dco:.3f} counts per fine code", flush=True)

    errors, worst, failed = [], [], []
    for seed in range(SEEDS):
        work = where.run_dir / f"seed{seed}"
        work.mkdir(parents=True, exist_ok=True)
        netlist = work / "mismatch.spice"
        devices = mismatch(where.netlist, netlist, seed)
        blocks = calibrate.Blocks(where, work, wire_scale=args.wire_scale, netlist=netlist,
                                  periods=TRIM_PERIODS, skip=TRIM_SKIP)

        # Repeat FLL from the nominal lock code, and the band search if that fails
        cal = calibrate.Calibration(N, band=base.band, preset=round(base.lock_fine),
                                    k_dco=base.k_dco)
        try:
            calibrate.run_fll(blocks, cal)
        except calibrate.CalibrationError as error:
            print(f"# seed {seed}: {error}, band search again", flush=True)
            cal = calibrate.Calibration(N)
            calibrate.find_band(blocks, cal)
            calibrate.find_fine(blocks, cal)

        # Trim, then lock at the code nearest 4 GHz
        calibrate.predict_lock_fine(cal)
        calibrate.find_trim(blocks, cal)
        fine = min(255, max(0, round(cal.lock_fine)))
        if cal.trim_failed:
            failed.append(seed)
            print(f"# seed {seed}: TRIM ends at code {cal.trim} with the PG "
                  f"{100 * (cal.f_pg / cal.f_dco - 1):+.2f} % off the DCO, which the logic "
                  f"takes as FAIL", flush=True)
            continue
        try:
            result, period = locked_steps(blocks, cal, fine, "locked")
        except sim.SimError as error:
            failed.append(seed)
            print(f"# seed {seed}: {error}", flush=True)
            continue
        errors.append(result.errors)
        worst.append(result.worst)
        steps = " ".join(f"{1e12 * step:.2f}" for step in result.steps)
        print(f"# seed {seed}: {devices} devices offset, fine {cal.fine} -> lock {fine}, "
              f"trim {cal.trim}, period {1e12 * period:.2f} ps over {result.periods} periods, "
              f"steps {steps} ps, worst {1e12 * result.worst:.2f} ps, {blocks.runs} runs",
              flush=True)

    sim.emit("failed_seeds", len(failed))
    if failed:
        if worst:
            print(f"# over the {len(worst)} seeds that locked: worst step error "
                  f"{1e12 * max(worst):.2f} ps, sigma "
                  f"{1e12 * float(np.std(np.concatenate(errors))):.2f} ps", flush=True)
        print(f"# seeds {' '.join(map(str, failed))} did not trim or lock, so no worst step "
              f"is given", flush=True)
        return 1
    sim.emit("step_error_max_ps", 1e12 * max(worst))
    sim.emit("step_sigma_ps", 1e12 * float(np.std(np.concatenate(errors))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as error:
        print(f"# steps bench failed: {error}", flush=True)
        sys.exit(1)
