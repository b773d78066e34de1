#!/usr/bin/env python3
"""Typical-corner model parameters for the tests"""

import json
from pathlib import Path

BANDS = 32
FINE_CODES = [0, 32, 64, 96, 128, 160, 192, 224, 255]

# Period linear in capacitance: band 0 at fine 0 runs at 6.14 GHz, band 31 at
# fine 255 at 1.27 GHz, and the fine bank spans 1.3 band steps (23 % overlap)
PERIOD_FAST = 1 / 6.14e9
PERIOD_SLOW = 1 / 1.27e9
FINE_SPAN = 1.3
BAND_STEP = (PERIOD_SLOW - PERIOD_FAST) / (BANDS - 1 + FINE_SPAN)
FINE_STEP = FINE_SPAN * BAND_STEP / 255


def dco_frequency(band, fine):
    return 1 / (PERIOD_FAST + band * BAND_STEP + fine * FINE_STEP)


def trim_ratio(trim):
    # Steps of 1.0 to 1.5 %, larger at the fast end
    return 0.8 + 0.0125 * trim + 0.00008 * (trim - 16) ** 2


def replica_ratio(band, fine):
    # A PG 1 to 4 % slow at mid trim
    return 0.97 + 0.02 * band / (BANDS - 1) - 0.01 * fine / 255


def main():
    params = {
        "note": ("test input written for the project by tests/cases/model/make_params_tt.py "
                 "from the typical-corner transistor figures, not a measurement"),
        "corner": "tt",
        "source": "test",
        "f_ref_hz": 250e6,
        "dco": {
            "fine_codes": FINE_CODES,
            "freq_hz": [[round(dco_frequency(band, fine), 1) for fine in FINE_CODES]
                        for band in range(BANDS)],
        },
        "pg": {
            "trim_codes": list(range(32)),
            "trim_ratio": [round(trim_ratio(trim), 6) for trim in range(32)],
            "replica_ratio": [[round(replica_ratio(band, fine), 6) for fine in FINE_CODES]
                              for band in range(BANDS)],
            "lock_range_frac": 0.04,
            "adler": True,
        },
        "tdc": {"edges_ps_at_4ghz": [0.0] * 8},
        "counter": {"sync_cycles": 2},
        "noise": {
            "dco_sigma_ps_per_cycle": 0.48,
            "pg_white_ps": 0.3,
            "ref_white_ps": 0.2,
            "dco_flicker_corner_hz": 1e6,
        },
    }
    target = Path(__file__).resolve().parent / "params_tt.json"
    target.write_text(json.dumps(params, indent=1) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
