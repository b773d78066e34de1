"""Start-up count cases"""

import json
import math
from pathlib import Path

F_REF = 250e6
WINDOWS = {8: 64, 9: 57, 10: 51, 11: 47, 12: 43, 13: 39, 14: 37, 15: 34, 16: 32}
MISSING = 0xFFFF
MODEL_KEYS = {"top_hz", "band_step", "fine_span", "pg_ratio", "trim_step"}


class CaseError(ValueError):
    """A case file that is missing, garbled or inconsistent"""


class Case:
    """Window counts as a function of the codes, from a table or a monotone model.

    A table case lists DCO counts by band and fine code, and PG counts by trim code at the
    one band and fine code where TRIM runs. A model case gives the DCO as
    top / (1 + band_step * band + fine_span * fine / 255) and the free-running PG as the DCO
    times pg_ratio + trim_step * (trim - 16); its counts are floor(f * M / 250 MHz).
    """

    def __init__(self, path: Path):
        path = Path(path)
        self.name = path.stem
        if not path.exists():
            raise CaseError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise CaseError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise CaseError(f"{path}: not an object")
        for key in ("note", "source", "n"):
            if key not in data:
                raise CaseError(f"{path}: no {key}")
        self.note, self.source = str(data["note"]), str(data["source"])
        self.n = data["n"]
        if not isinstance(self.n, int) or self.n not in WINDOWS:
            raise CaseError(f"{path}: N = {self.n!r} is outside 8 to 16")
        self.window = WINDOWS[self.n]
        self.target = self.n * self.window
        for key, want in (("window", self.window), ("target", self.target)):
            if key in data and data[key] != want:
                raise CaseError(f"{path}: {key} {data[key]!r}, the logic's is {want}")

        self.model = None
        self.dco = {}
        self.pg = {}
        self.pg_band = self.pg_fine = -1
        if "model" in data:
            if "dco" in data or "pg" in data:
                raise CaseError(f"{path}: both a model and a table")
            model = data["model"]
            if not isinstance(model, dict) or set(model) != MODEL_KEYS:
                raise CaseError(f"{path}: the model needs exactly {sorted(MODEL_KEYS)}")
            if not all(_number(value) for value in model.values()) or model["top_hz"] <= 0:
                raise CaseError(f"{path}: a model value is not a number")
            self.model = {key: float(value) for key, value in model.items()}
        elif "dco" in data and "pg" in data:
            self._read_table(path, data["dco"], data["pg"])
        else:
            raise CaseError(f"{path}: neither a model nor dco and pg tables")

    def _read_table(self, path, dco, pg):
        if not isinstance(dco, list) or not dco:
            raise CaseError(f"{path}: dco is not a list of [band, fine, count]")
        for entry in dco:
            if (not isinstance(entry, list) or len(entry) != 3
                    or not all(isinstance(value, int) for value in entry)):
                raise CaseError(f"{path}: dco entry {entry!r} is not [band, fine, count]")
            band, fine, value = entry
            _check_code(path, "band", band, 31)
            _check_code(path, "fine", fine, 255)
            _check_count(path, value)
            if (band, fine) in self.dco:
                raise CaseError(f"{path}: band {band} fine {fine} listed twice")
            self.dco[band, fine] = value
        if not isinstance(pg, dict) or set(pg) != {"band", "fine", "counts"}:
            raise CaseError(f"{path}: pg needs band, fine and counts")
        if not all(isinstance(pg[key], int) for key in ("band", "fine")):
            raise CaseError(f"{path}: pg band and fine must be whole numbers")
        _check_code(path, "band", pg["band"], 31)
        _check_code(path, "fine", pg["fine"], 255)
        self.pg_band, self.pg_fine = pg["band"], pg["fine"]
        if not isinstance(pg["counts"], list) or not pg["counts"]:
            raise CaseError(f"{path}: pg counts is not a list of [trim, count]")
        for entry in pg["counts"]:
            if (not isinstance(entry, list) or len(entry) != 2
                    or not all(isinstance(value, int) for value in entry)):
                raise CaseError(f"{path}: pg entry {entry!r} is not [trim, count]")
            trim, value = entry
            _check_code(path, "trim", trim, 31)
            _check_count(path, value)
            if trim in self.pg:
                raise CaseError(f"{path}: trim {trim} listed twice")
            self.pg[trim] = value

    def dco_count(self, band: int, fine: int) -> int:
        if self.model:
            return _reading(self._dco_hz(band, fine) * self.window / F_REF)
        if (band, fine) not in self.dco:
            raise CaseError(f"{self.name}: no DCO count at band {band} fine {fine}")
        return self.dco[band, fine]

    def pg_count(self, band: int, fine: int, trim: int) -> int:
        if self.model:
            ratio = self.model["pg_ratio"] + self.model["trim_step"] * (trim - 16)
            return _reading(self._dco_hz(band, fine) * ratio * self.window / F_REF)
        if (band, fine) != (self.pg_band, self.pg_fine) or trim not in self.pg:
            raise CaseError(f"{self.name}: no PG count at band {band} fine {fine} trim {trim}")
        return self.pg[trim]

    def _dco_hz(self, band, fine):
        model = self.model
        return model["top_hz"] / (1 + model["band_step"] * band + model["fine_span"] * fine / 255)

    def tables(self, pg_band: int, pg_fine: int) -> tuple:
        """Lines of the DCO table (8192 words, band-major) and of the PG table at pg_band,
        pg_fine (32 words), in hex, MISSING where the case holds no count."""
        dco = []
        for band in range(32):
            for fine in range(256):
                try:
                    dco.append(f"{self.dco_count(band, fine):04x}")
                except CaseError:
                    dco.append(f"{MISSING:04x}")
        pg = []
        for trim in range(32):
            try:
                pg.append(f"{self.pg_count(pg_band, pg_fine, trim):04x}")
            except CaseError:
                pg.append(f"{MISSING:04x}")
        return dco, pg


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_code(path, name, value, top):
    if not 0 <= value <= top:
        raise CaseError(f"{path}: {name} {value} is outside 0 to {top}")


def _check_count(path, value):
    if not 0 <= value <= 2047 and value != 4095:
        raise CaseError(f"{path}: count {value} is neither 0 to 2047 nor 4095 (overflow)")


def _reading(edges: float) -> int:
    whole = math.floor(edges)
    return whole if whole <= 2047 else 4095
