"""Start-up calibration on block simulations"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, sim

F_REF = 250e6          # reference frequency (Hz)
FINE_MID = 128
GAIN_SPAN = 32         # GAIN counts at FINE_MID -+ GAIN_SPAN
FLL_WINDOWS = 2
TRIM_LIMIT = 0.015     # TRIM fails at an end code more than this far off

BENCHES = sim.ROOT / "benches"
PERIODS = 16           # simulated periods of a frequency run
SKIP = 6               # start-up periods left out of the measurement
MEASURED = 4           # least number of measured periods
STEPS_PER_PERIOD = 60  # at the expected frequency
LONGEST_STEP = 4e-12   # s; the DCO clock buffer stalls the solver above about 8 ps
RETRIES = 2            # reruns when a run holds too few periods or starts off
DRIFT_TOLERANCE = 0.0025  # between the halves of a record
OP_TRIES = 4
OP_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)

# Gain table of the logic
GAIN_EDGES = (1074, 1296, 1563, 1885, 2274, 2743, 3309, 3992, 4816, 5809, 7008, 8453,
              10197, 12301, 14839, 17900, 21593)
ACQUISITION_KP = (1771, 1468, 1217, 1009, 836, 693, 575, 476, 395, 327, 271, 225, 186, 155,
                  128, 106)
FLL_RECIPROCAL = {8: 771, 9: 866, 10: 968, 11: 1050, 12: 1148, 13: 1265, 14: 1334, 15: 1451,
                  16: 1542}
SPAN_CODES = 192       # the logic's GAIN counts two windows at codes this far apart


class CalibrationError(sim.SimError):
    """A start-up step that the logic would end in FAIL"""


def window(n: int) -> int:
    """Count window in reference cycles for frequency command n."""
    return round(512 / n)


def target(n: int) -> int:
    """Target count over the window for frequency command n."""
    return n * window(n)


def count(frequency: float, cycles: int) -> int:
    """What the counter reads over `cycles` reference cycles at `frequency` (Hz)."""
    return math.floor(frequency * cycles / F_REF)


def bits(name: str, value: int, width: int) -> dict:
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} = {value} does not fit in {width} bits")
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


class Blocks:
    """Short free-running runs of the DCO and the phase generator at one corner.

    Each run ties its code bits to one kit buffer per level, inside a wrapper
    subcircuit written into codes.spice. The DCO runs with a phase generator as its
    injection load. A frequency is simulated once per calibration and then reused, as
    the logic would read the same count again.
    """

    def __init__(self, where: sim.Corner, work: Path, wire_scale: float = 1,
                 netlist: Path = None, log=print, periods: int = PERIODS, skip: int = SKIP):
        self.where = where
        self.periods = periods
        self.skip = skip
        self.work = sim.prepare(Path(work), where, {"wire_scale": wire_scale}, netlist=netlist)
        self.log = log
        self.known = {}
        self.supply = {"dco": 0.8 * where.vdd, "pg": 0.85 * where.vdd}
        self.runs = 0

    def dco(self, band: int, fine: int, guess: float) -> float:
        """DCO frequency (Hz) at band and fine; guess (Hz) sets the run length."""
        codes = {**bits("band", band, 5), **bits("fine", fine, 8)}
        return self._frequency("dco", f"dco_b{band}_f{fine}", codes, guess)

    def pg(self, band: int, fine: int, trim: int, guess: float, periods: int = None) -> float:
        """Free-running PG frequency (Hz), injection off."""
        codes = {**bits("band", band, 5), **bits("fine", fine, 8), **bits("trim", trim, 5),
                 "inj_en": 0, "inj_p": 0, "inj_n": 1}
        name = f"pg_b{band}_f{fine}_t{trim}" + (f"_p{periods}" if periods else "")
        return self._frequency("pg", name, codes, guess, periods or self.periods)

    def _frequency(self, kind, name, codes, guess, periods=None):
        periods = periods or self.periods
        skip = self.skip
        if name in self.known:
            return self.known[name]
        deck = BENCHES / ("pg_dco.sp" if kind == "dco" else "pg_free.sp")
        node = "v(ck_dco)" if kind == "dco" else "v(ck_pg)"
        supply = "v(xdco.x.vring)" if kind == "dco" else "v(xpg.x.vring)"
        level = self.where.vdd / 2
        for attempt in range(RETRIES + 1):
            step = min(LONGEST_STEP, 1 / (guess * STEPS_PER_PERIOD))
            self._start(kind, deck, name, codes, periods / guess, step)
            time, value = read_wave(self.work / "wave.txt", node)
            _, ring = read_wave(self.work / "wave.txt", supply)
            edges = measure.crossings(time, value, level, "rising", minimum=0)
            if edges.size < skip + MEASURED + 1:
                if attempt == RETRIES:
                    raise sim.SimError(f"{name}: {edges.size} rising edges in {periods} "
                                       f"expected periods")
                guess = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 else guess / 4
                self.log(f"# {name}: {edges.size} edges, rerun for {guess / 1e9:.3f} GHz")
                continue
            # Compare the two halves of the record and restart from the ring supply's average
            frequency = measure.frequency_from_crossings(time, value, level, skip=skip,
                                                         min_periods=MEASURED)
            used = edges[skip:]
            half = used.size // 2
            early = (used[half] - used[0]) / half
            late = (used[-1] - used[-1 - half]) / half
            drift = abs(late / early - 1)
            inside = (time >= used[0]) & (time <= used[-1])
            average = np.trapezoid(ring[inside], time[inside]) / (used[-1] - used[0])
            self.supply[kind] = float(average)
            if drift <= DRIFT_TOLERANCE:
                break
            if attempt == RETRIES:
                raise sim.SimError(f"{name}: the period still drifts by {100 * drift:.3f} % "
                                   f"after {RETRIES + 1} runs")
            self.log(f"# {name}: the period drifts by {100 * drift:.3f} %, rerun from a ring "
                     f"supply of {self.supply[kind]:.4f} V")
        self.known[name] = frequency
        self.log(f"# {name}: {frequency / 1e9:.4f} GHz")
        return frequency

    def _start(self, kind, deck, name, codes, stop, step):
        start(deck, self.work, name,
              lambda attempt: self._write_codes(kind, codes, stop, step, attempt), self.log)
        self.runs += 1

    def _write_codes(self, kind, codes, stop, step, attempt=0):
        """Write the wrapper that ties the code bits, and the run parameters."""
        text = wrapper(kind, codes)
        if kind == "dco":
            # The DCO's injection load is a phase generator at mid trim, injection off
            text += wrapper("pg", {**codes, **bits("trim", 16, 5), "inj_en": 0})
        text += [
            f".param tstop={stop:.6e} tmax={step:.6e} "
            f"vring0={self.supply[kind] + 0.005 * attempt:.4f}", initial_values(attempt)]
        (self.work / "codes.spice").write_text("\n".join(text) + "\n")


def start(deck: Path, work: Path, name: str, write, log=print):
    """Run a deck, restarting the operating point from other initial values if it fails.

    The operating point of these decks converges or not by chance, so a failed one is
    tried again with the rings started the other way round and their supplies moved a
    little. write(attempt) writes the run's codes.spice for that attempt.
    """
    for attempt in range(OP_TRIES):
        write(attempt)
        try:
            sim.run_past_op_warnings(deck, work, name)
            return
        except sim.SimError:
            text = (work / f"{name}.log").read_text(errors="replace")
            if not OP_FAILED.search(text) or attempt == OP_TRIES - 1:
                raise
            log(f"# {name}: no operating point, retry {attempt + 1}")


def initial_values(attempt: int) -> str:
    """The .param line that starts the rings for an operating-point attempt."""
    low, high = ("vdd", "0") if attempt % 2 else ("0", "vdd")
    return f".param ic_low={{{low}}} ic_high={{{high}}}"


def wrapper(kind: str, codes: dict) -> list:
    """Lines of the subcircuit dco_codes or pg_codes, which ties a block's code bits to
    the nets hi and lo."""
    def level(net):
        return "hi" if codes[net] else "lo"

    band = [f"band{b}" for b in range(4, -1, -1)]
    fine = [f"fine{b}" for b in range(7, -1, -1)]
    if kind == "dco":
        ports = "vdd vss en pbias inj_p inj_n ck_dco hi lo"
        line = (f"X vdd vss en pbias {' '.join(level(net) for net in band + fine)} "
                f"inj_p inj_n ck_dco cicla_dco")
    elif kind == "pg":
        trim = [f"trim{b}" for b in range(4, -1, -1)]
        ports = ("vdd vss nbias " + " ".join(net for net in ("inj_en", "inj_p", "inj_n")
                                               if net not in codes)
                 + " ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck_pg hi lo").replace("  ", " ")
        pins = [level(net) for net in band + fine + trim]
        pins += [level(net) if net in codes else net for net in ("inj_en", "inj_p", "inj_n")]
        line = f"X vdd vss nbias {' '.join(pins)} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck_pg cicla_pg"
    else:
        raise ValueError(f"no code wrapper for {kind}")
    described = " ".join(f"{key}={value}" for key, value in codes.items())
    return [f"* code bits: {described}", f".subckt {kind}_codes {ports}", line,
            f".ends {kind}_codes"]


def read_wave(path: Path, column: str):
    """Time and one column of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise sim.SimError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise sim.SimError(f"{path} holds no samples")
    names = lines[0].split()
    if column not in names:
        raise sim.SimError(f"{path} has no column {column} (has {' '.join(names)})")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise sim.SimError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise sim.SimError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return data[:, 0], data[:, names.index(column)]


@dataclass
class Calibration:
    n: int
    band: int = -1
    fine: int = -1
    trim: int = -1
    preset: int = -1
    lock_fine: float = float("nan")   # fractional fine code where the DCO is exactly n*F_REF
    counts: dict = field(default_factory=dict)
    f_dco: float = float("nan")       # DCO at band, fine (Hz)
    f_pg: float = float("nan")        # free-running PG at band, fine, trim (Hz)
    k_dco: float = float("nan")       # counts per fine code at the band's mid range
    trim_failed: bool = False

    @property
    def goal(self):
        return target(self.n)


def find_band(blocks: Blocks, cal: Calibration):
    """BAND: binary search at mid fine, then the other bracketing band, keep the nearer."""
    cycles, goal, guess = window(cal.n), cal.goal, cal.n * F_REF

    def counted(band, fine=FINE_MID):
        value = count(blocks.dco(band, fine, guess), cycles)
        cal.counts[f"dco b{band} f{fine}"] = value
        return value

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if counted(code | bit) >= goal:
            code |= bit
    if code == 0 and counted(0) < goal:
        if counted(0, 0) < goal:
            raise CalibrationError(f"N={cal.n}: band 0 at fine 0 counts "
                                   f"{cal.counts['dco b0 f0']}, below the target {goal}")
        cal.band = 0
        return
    if code == 31:
        if counted(31, 255) > goal:
            raise CalibrationError(f"N={cal.n}: band 31 at fine 255 counts "
                                   f"{cal.counts['dco b31 f255']}, above the target {goal}")
        cal.band = 31
        return
    faster, slower = counted(code), counted(code + 1)
    cal.band = code if abs(faster - goal) <= abs(slower - goal) else code + 1


def find_fine(blocks: Blocks, cal: Calibration):
    """GAIN and FLL: fine preset by interpolation, then the fine code that hits the count."""
    find_gain(blocks, cal)
    run_fll(blocks, cal)


def find_gain(blocks: Blocks, cal: Calibration):
    """GAIN: counts at the band's fine MID -+ SPAN give the gain and the fine preset."""
    cycles, goal, guess = window(cal.n), cal.goal, cal.n * F_REF
    low, high = FINE_MID - GAIN_SPAN, FINE_MID + GAIN_SPAN
    fast = count(blocks.dco(cal.band, low, guess), cycles)
    slow = count(blocks.dco(cal.band, high, guess), cycles)
    cal.counts[f"dco b{cal.band} f{low}"] = fast
    cal.counts[f"dco b{cal.band} f{high}"] = slow
    if fast <= slow:
        raise CalibrationError(f"N={cal.n}: band {cal.band} counts {fast} at fine {low} "
                               f"and {slow} at fine {high}, no gain")
    cal.k_dco = (fast - slow) / (high - low)
    cal.preset = min(255, max(0, round(low + (fast - goal) / cal.k_dco)))


def gain_index(k_dco: float, n: int) -> int:
    """Acquisition gain index that the logic's table gives for k_dco counts per fine code.

    The logic measures the gain over SPAN_CODES around its preset and this over
    2 * GAIN_SPAN around FINE_MID, so the two can pick neighbouring entries near an edge.
    """
    cycles = window(n)
    difference = 2 * SPAN_CODES * k_dco
    above = [difference >= (edge * cycles + 4095) // 4096 for edge in GAIN_EDGES]
    if not above[0] or above[-1]:
        raise CalibrationError(f"N={n}: {k_dco:.4f} counts per fine code is outside the gain "
                               f"table")
    return max([index for index in range(1, 16) if above[index]], default=0)


def fll_step(error: int, kp: int, n: int) -> int:
    """Fine step for a count error, rounded as the logic rounds it."""
    return (error * kp * FLL_RECIPROCAL[n] + 32768) >> 16


def run_fll(blocks: Blocks, cal: Calibration):
    """FLL: two windows from the preset, each stepping the fine code by its count error at
    the acquisition gain. The code after the second step is kept without a further count."""
    cycles, goal, guess = window(cal.n), cal.goal, cal.n * F_REF
    kp = ACQUISITION_KP[gain_index(cal.k_dco, cal.n)]
    fine = cal.preset
    for _ in range(FLL_WINDOWS):
        value = count(blocks.dco(cal.band, fine, guess), cycles)
        cal.counts[f"dco b{cal.band} f{fine}"] = value
        fine = min(255, max(0, fine + fll_step(value - goal, kp, cal.n)))

    # The logic retries a pinned code once from BAND, which reads the same counts here
    if fine in (0, 255):
        raise CalibrationError(f"N={cal.n}: fine pinned at {fine} after the FLL, the last count "
                               f"{value - goal:+d} off the target")
    cal.fine = fine
    cal.f_dco = blocks.dco(cal.band, fine, guess)


def find_lock_fine(blocks: Blocks, cal: Calibration):
    """Fractional fine code at which the DCO runs at exactly n*F_REF."""
    want = cal.n * F_REF
    here = cal.f_dco
    step = 1 if here > want else -1
    codes = [cal.fine]
    frequencies = [here]
    for _ in range(16):
        following = codes[-1] + step * max(1, round(abs(frequencies[-1] - want) * window(cal.n)
                                                     / F_REF / cal.k_dco))
        following = min(255, max(0, following))
        if following == codes[-1]:
            break
        codes.append(following)
        frequencies.append(blocks.dco(cal.band, following, want))
        if (frequencies[-1] - want) * (here - want) <= 0:
            break
    (a, fa), (b, fb) = (codes[-2], frequencies[-2]), (codes[-1], frequencies[-1])
    if (fa - want) * (fb - want) > 0 or fa == fb:
        raise CalibrationError(f"N={cal.n}: no fine code brackets {want / 1e9:.4f} GHz "
                               f"on band {cal.band}")
    cal.lock_fine = a + (fa - want) * (b - a) / (fa - fb)


def predict_lock_fine(cal: Calibration):
    """Fine code where the DCO would run at exactly n*F_REF, from the FLL's frequency and
    the gain, with no further run."""
    per_code = cal.k_dco * F_REF / window(cal.n)
    cal.lock_fine = cal.fine + (cal.f_dco - cal.n * F_REF) / per_code


def find_trim(blocks: Blocks, cal: Calibration, periods: int = None):
    """TRIM: binary search of the free-running PG count, then the nearer bracketing code."""
    cycles, goal, guess = window(cal.n), cal.goal, cal.n * F_REF

    def counted(trim):
        value = count(blocks.pg(cal.band, cal.fine, trim, guess, periods), cycles)
        cal.counts[f"pg t{trim}"] = value
        return value

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if counted(code | bit) <= goal:
            code |= bit
    candidates = [code] + ([code + 1] if code < 31 else [])
    cal.trim = min(candidates, key=lambda trim: (abs(counted(trim) - goal), trim))
    end = cal.trim in (0, 31)
    cal.trim_failed = end and abs(cal.counts[f"pg t{cal.trim}"] / goal - 1) > TRIM_LIMIT
    cal.f_pg = blocks.pg(cal.band, cal.fine, cal.trim, guess, periods)


def find_codes(blocks: Blocks, n: int, lock: bool = True) -> Calibration:
    """Every start-up step up to TRIM for frequency command n, as the logic runs them."""
    if not 8 <= n <= 16:
        raise ValueError(f"N = {n} is outside 8 to 16")
    cal = Calibration(n)
    find_band(blocks, cal)
    find_fine(blocks, cal)
    if lock:
        find_lock_fine(blocks, cal)
    find_trim(blocks, cal)
    return cal
