#!/usr/bin/env python3
"""Phase generator trim bench"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cicla import calibrate, sim  # noqa: E402

N_VALUES = tuple(range(8, 17))
BOUNDARY_N = 16
BOUNDARY_CODES = (159, 160)
BOUNDARY_PERIODS = 40


def main() -> int:
    sim.report_cpu_at_exit("pg bench")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    args = parser.parse_args()

    where = sim.corner()
    print(f"# pg bench at {where.name}: {where.process}, {where.vdd} V, {where.temp} C, "
          f"wire scale {args.wire_scale}, schematic", flush=True)
    blocks = calibrate.Blocks(where, where.run_dir / "pg", wire_scale=args.wire_scale)

    # Run the start-up steps for each N
    found = {}
    for n in N_VALUES:
        print(f"# N={n}: band, gain, FLL and trim, target count {calibrate.target(n)} "
              f"over {calibrate.window(n)} reference cycles", flush=True)
        cal = calibrate.find_codes(blocks, n)
        want = n * calibrate.F_REF
        f_lock = blocks.pg(cal.band, min(255, max(0, round(cal.lock_fine))), cal.trim, want)
        found[n] = (cal, f_lock)
        print(f"# N={n}: band {cal.band}, preset {cal.preset}, fine {cal.fine}, "
              f"lock fine {cal.lock_fine:.2f}, trim {cal.trim}, DCO {cal.f_dco / 1e9:.4f} GHz, "
              f"PG {cal.f_pg / 1e9:.4f} GHz, PG at the lock code {f_lock / 1e9:.4f} GHz, "
              f"{blocks.runs} runs so far", flush=True)
        if cal.trim_failed:
            print(f"# N={n}: TRIM ends at code {cal.trim} more than "
                  f"{100 * calibrate.TRIM_LIMIT:.1f} % off, which the logic takes as FAIL")

    # Report each N
    for n, (cal, f_lock) in found.items():
        sim.emit(f"band_n{n}", cal.band)
        sim.emit(f"fine_n{n}", cal.fine)
        sim.emit(f"trim_code_n{n}", cal.trim)
        sim.emit(f"trim_error_pct_n{n}", 100 * (cal.f_pg / cal.f_dco - 1))
        sim.emit(f"detune_lock_pct_n{n}", 100 * (f_lock / (n * calibrate.F_REF) - 1))

    # Step the fine code across a multiple of 32
    cal, _ = found[BOUNDARY_N]
    want = BOUNDARY_N * calibrate.F_REF
    print(f"# N={BOUNDARY_N}: PG and DCO at fine {BOUNDARY_CODES[0]} and {BOUNDARY_CODES[1]}, "
          f"band {cal.band}, trim {cal.trim}", flush=True)
    pg_low, pg_high = (blocks.pg(cal.band, fine, cal.trim, want, periods=BOUNDARY_PERIODS)
                       for fine in BOUNDARY_CODES)
    dco_low, dco_high = (blocks.dco(cal.band, fine, want) for fine in BOUNDARY_CODES)
    sim.emit("dco_boundary_shift_pct", 100 * (dco_high / dco_low - 1))

    # Worst over N
    sim.emit("trim_error_pct", max(abs(100 * (cal.f_pg / cal.f_dco - 1))
                                   for cal, _ in found.values()))
    sim.emit("codes_spare_low", min(cal.trim for cal, _ in found.values()))
    sim.emit("codes_spare_high", min(31 - cal.trim for cal, _ in found.values()))
    sim.emit("detune_lock_pct", max(abs(100 * (f_lock / (n * calibrate.F_REF) - 1))
                                    for n, (cal, f_lock) in found.items()))
    sim.emit("fine_boundary_shift_pct", 100 * abs(pg_high / pg_low - 1))
    print(f"# {blocks.runs} block runs", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as error:
        print(f"# pg bench failed: {error}", flush=True)
        sys.exit(1)
