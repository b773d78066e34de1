#!/usr/bin/env python3
"""Model parameter files for the logic bench cases"""

import copy
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
BASE = HERE.parent / "model" / "params_tt.json"
BANDS = 32
F_REF = 250e6


def linear_dco(params, period_fast, band_step, fine_step):
    """Replace the DCO by one whose period is linear in band and fine code (s)."""
    codes = params["dco"]["fine_codes"]
    params["dco"]["freq_hz"] = [[round(1 / (period_fast + band * band_step + fine * fine_step), 1)
                                 for fine in codes] for band in range(BANDS)]


def with_note(params, text):
    params["note"] = (f"test input written for the project by tests/cases/logic/make_cases.py: "
                      f"{text}; not a measurement")
    return params


def main():
    base = json.loads(BASE.read_text())
    cases = {}
    period_fast = 1 / 6.14e9
    band_step = (1 / 1.27e9 - period_fast) / (BANDS - 1 + 1.3)
    fine_step = 1.3 * band_step / 255

    # Target of N = 12 exactly at the fast end (fine 0) of band 8
    params = copy.deepcopy(base)
    linear_dco(params, 1 / (12 * F_REF) - 8 * band_step, band_step, fine_step)
    cases["band_edge_fast"] = with_note(params, "N = 12 target at fine 0 of band 8")

    # Target of N = 12 exactly at the slow end (fine 255) of band 8
    params = copy.deepcopy(base)
    linear_dco(params, 1 / (12 * F_REF) - 8 * band_step - 255 * fine_step, band_step, fine_step)
    cases["band_edge_slow"] = with_note(params, "N = 12 target at fine 255 of band 8")

    # Every band slower than 4 GHz
    params = copy.deepcopy(base)
    params["dco"]["freq_hz"] = [[round(0.6 * value, 1) for value in row]
                                for row in base["dco"]["freq_hz"]]
    cases["range_miss"] = with_note(params, "the whole DCO 0.6 times the typical, 3.68 GHz at most")

    # Every band faster than 2 GHz, and the fast bands past the window count
    params = copy.deepcopy(base)
    params["dco"]["freq_hz"] = [[round(1.7 * value, 1) for value in row]
                                for row in base["dco"]["freq_hz"]]
    cases["range_miss_fast"] = with_note(params, "the whole DCO 1.7 times the typical, 2.16 GHz at least")

    # Fine range 0.6 band steps, so bands leave gaps; N = 12 sits in the middle of one
    params = copy.deepcopy(base)
    linear_dco(params, 1 / (12 * F_REF) - 8.8 * band_step, band_step, 0.6 * band_step / 255)
    cases["band_gap"] = with_note(params, "fine range 0.6 band steps, N = 12 target mid-gap after band 8")

    # PG 25 % slow at mid trim, beyond the trim range
    params = copy.deepcopy(base)
    params["pg"]["replica_ratio"] = [[0.75] * len(row) for row in base["pg"]["replica_ratio"]]
    cases["trim_end"] = with_note(params, "PG 25 % slow at mid trim")

    # PG 25 % fast at mid trim, beyond the other end of the trim range
    params = copy.deepcopy(base)
    params["pg"]["replica_ratio"] = [[1.25] * len(row) for row in base["pg"]["replica_ratio"]]
    cases["trim_end_fast"] = with_note(params, "PG 25 % fast at mid trim")

    # Fine step 0.25 ps of period, K_D 0.128 at 4 GHz, above the gain table
    params = copy.deepcopy(base)
    linear_dco(params, period_fast, band_step, 0.25e-12)
    cases["kdco_high"] = with_note(params, "fine step 0.25 ps of period, K_D 0.128 at N = 16")

    # Fine step 0.031 ps of period, K_D 0.0040 at 2 GHz, well below the gain table
    params = copy.deepcopy(base)
    linear_dco(params, 300e-12, 6.4e-12, 0.031e-12)
    cases["kdco_low"] = with_note(params, "fine step 0.031 ps of period, K_D 0.0040 at N = 8")

    # Fine step 0.047 ps of period, K_D 0.0060 at 2 GHz, in the table's first entry
    params = copy.deepcopy(base)
    linear_dco(params, 220e-12, 9.6e-12, 0.047e-12)
    cases["kdco_smallest"] = with_note(params, "fine step 0.047 ps of period, K_D 0.0060 at N = 8")

    # White timing noise alone, and accumulating DCO noise alone
    params = copy.deepcopy(base)
    params["noise"] = {"dco_sigma_ps_per_cycle": 0.0, "pg_white_ps": 1.0, "ref_white_ps": 1.0,
                       "dco_flicker_corner_hz": 0.0}
    cases["noise_white"] = with_note(params, "1 ps white noise on PG and reference, no DCO noise")
    params = copy.deepcopy(base)
    params["noise"] = {"dco_sigma_ps_per_cycle": 1.0, "pg_white_ps": 0.0, "ref_white_ps": 0.0,
                       "dco_flicker_corner_hz": 1e6}
    cases["noise_accumulating"] = with_note(params, "DCO noise of 1 ps a reference cycle, nothing white")

    for name, params in cases.items():
        target = HERE / f"{name}.json"
        target.write_text(json.dumps(params, indent=1) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    main()
