"""Block characterisation for the model"""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibrate, measure, sim

F_REF = 250e6
BANDS = 32
TRIMS = 32
FINE_TOP = 255
TRIM_MID = 16
N_VALUES = tuple(range(8, 17))
STEPS = 8                          # TDC steps per output period
WORKERS = 1                        # ngspice runs at a time

# DCO table: bands spread over the range at fine 128, the two end codes that the band
# search checks, and both ends of the fine range of the band nearest 4 GHz
FINE_CODES = (0, 64, 128, 192, 255)
MID_FINE = 128
MIDDLE_BANDS = (0, 8, 16, 24, 31)
END_CODES = (0, 128, 255)
# Replica ratio at fine 128 on the bands of these N and on the band nearest 4 GHz
REPLICA_N = (8, 12)

# Free runs last run_time or `periods` periods, whichever is longer, and are measured
# after skip_time. The rings settle in a few periods but the bias in about a
# nanosecond, so a fixed time serves the fast bands and a count of periods the slow ones.
# Steps above 4 ps stall the solver on the clock edges. At tt the DCO deck costs 1.8 to 1.9
# CPU s a simulated ns, the PG deck 6.7 and the locked deck 6.9, so the points are few and
# the PG's few.
DCO_RUN = {"run_time": 2.4e-9, "skip_time": 1.0e-9, "periods": 7, "steps": 50,
           "step_cap": 4e-12}
PG_RUN = {"run_time": 2.6e-9, "skip_time": 1.2e-9, "periods": 7, "steps": 50,
          "step_cap": 4e-12}
STRETCHED = ("run_time", "skip_time")
# An unsettled point reruns 16 times as long. The slowest band at ff_cold starts its ring
# supply 70 mV high and settles with a time constant near 5 ns, so a 3 ns skip left a
# 0.9 % drift and a 16 ns skip leaves 0.06 %.
RETRY_LONGER = 16
LEAST_SKIP = 2                     # rising edges left out after skip_time at the least
LEAST_PERIODS = 4                  # measured periods at the least
DRIFT_LIMIT = 0.002                # between the halves of a measured record
# Locked runs last skip + periods of the DCO period, measured after skip. With a lock range
# near 10 % the PG pulls in with a time constant under two periods (tt), so 20 periods
# leave it settled.
LOCK_RUN = {"skip": 20, "periods": 6, "steps": 64, "step_cap": 4e-12}

# Trim curve: a cubic through four codes lies within 0.08 % of 18 measured codes at tt
TRIM_CODES = (0, 10, 20, 31)

# Lock runs at N = 16
LOCK_N = 16
DETUNE_TARGETS = (-0.02, 0.0, 0.02)
LOCK_MATCH = 1e-3                  # PG period within this share of the DCO's when locked

DECKS = sim.ROOT / "benches"
POINT_DONE = re.compile(r"^\s*(dco|pg|lock) point \d+ ")
LAST_POINT_FAILED = ["Error: incomplete or empty netlist",
                     'or no ".plot", ".print", or ".fourier" lines in batch mode;',
                     "no simulations run!"]
OP_FAILED = re.compile(r"transient op failed|operating point could not be simulated|"
                       r"timestep too small; initial timepoint", re.IGNORECASE)
SLOWEST_PERIOD = 1 / 0.6e9          # s, longer than any band at any corner


class CharacterisationError(sim.SimError):
    """A characterisation run that left its data out or garbled"""


# Measurements

def steady_frequency(time_s, wave, level, skip_time, minimum, drift_limit=DRIFT_LIMIT):
    """Mean frequency (Hz) over the whole periods that start after skip_time, leaving out
    at least LEAST_SKIP rising edges.

    Raises ValueError when fewer than `minimum` periods remain, or when the mean period of
    the later half of them differs from that of the earlier half by more than
    drift_limit (a share), which means the ring had not settled.
    """
    edges = measure.crossings(time_s, wave, level, "rising", minimum=0)
    skip = max(LEAST_SKIP, int(np.count_nonzero(edges < skip_time)))
    used = edges[skip:]
    if used.size < minimum + 1:
        raise ValueError(f"{used.size} rising edges after the first {skip}, "
                         f"{minimum + 1} needed")
    half = (used.size - 1) // 2
    early = (used[half] - used[0]) / half
    late = (used[-1] - used[-1 - half]) / half
    drift = late / early - 1
    if abs(drift) > drift_limit:
        raise ValueError(f"the period moves by {100 * drift:+.3f} % within the record")
    return (used.size - 1) / (used[-1] - used[0])


def _table(name, values, shape=None):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, {shape} expected")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} holds a value that is not a finite positive number")
    return array


def _codes(name, codes):
    array = np.asarray(codes, dtype=float)
    if array.ndim != 1 or array.size < 2 or np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise through at least two codes")
    return array


def lock_code(table, codes, frequency):
    """Band holding a frequency with its fine code nearest mid range, and that fractional
    code (interpolated linearly, as the model reads its table)."""
    codes = _codes("codes", codes)
    table = _table("table", table)
    if table.ndim != 2 or table.shape[1] != codes.size:
        raise ValueError(f"table has shape {table.shape}, (bands, {codes.size}) expected")
    best = None
    for band, row in enumerate(table):
        if np.any(np.diff(row) >= 0):
            raise ValueError(f"band {band}: the frequency does not fall with the fine code")
        if not row[-1] <= frequency <= row[0]:
            continue
        code = float(np.interp(-frequency, -row, codes))
        if best is None or abs(code - FINE_TOP / 2) < abs(best[1] - FINE_TOP / 2):
            best = (band, code)
    if best is None:
        raise ValueError(f"no band holds {frequency / 1e9:.4f} GHz")
    return best


def adler_fit(detune, phase):
    """Lock range (share of f) and phase at zero detuning (rad) of the Adler relation
    phase = phase0 + sign * asin(detune / lock_range), fitted by least squares over the
    locked points. sign is +1 when the phase grows with the detuning. Returns the lock
    range, phase0, sign and the rms residual (rad).
    """
    detune = np.asarray(detune, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if detune.ndim != 1 or detune.shape != phase.shape or detune.size < 3:
        raise ValueError("at least three locked points with a detuning and a phase are needed")
    if not (np.all(np.isfinite(detune)) and np.all(np.isfinite(phase))):
        raise ValueError("detuning or phase holds a value that is not finite")
    if np.ptp(detune) <= 0:
        raise ValueError("the detunings are all equal")
    sign = 1.0 if np.polyfit(detune, phase, 1)[0] > 0 else -1.0
    widest = np.max(np.abs(detune))
    best = None
    for lock_range in widest * np.exp(np.linspace(1e-4, math.log(40), 4000)):
        angle = np.arcsin(detune / lock_range)
        offset = float(np.mean(phase - sign * angle))
        residual = float(np.sqrt(np.mean((phase - offset - sign * angle) ** 2)))
        if best is None or residual < best[3]:
            best = (float(lock_range), offset, sign, residual)
    if best[0] >= widest * 39:
        raise ValueError("the phase does not follow the detuning, no lock range found")
    return best


def edge_errors(pair_edges, period):
    """Bin edge errors (s) of the TDC against k/8 of the measured period, with their mean
    removed, and the number of periods averaged.

    pair_edges[k] holds the rising zero crossings of tap k less tap k + 4, where flop k
    decides, and period is a guess within 10 %. The mean is the static phase of the
    edges, not an error of the bins.
    """
    steps = measure.step_errors(pair_edges, period).steps
    found = measure.step_errors(pair_edges, float(np.sum(steps)))
    edges = np.concatenate(([0.0], np.cumsum(found.steps[:-1])))
    edges -= np.arange(STEPS) * np.sum(found.steps) / STEPS
    return edges - edges.mean(), found.periods


def lock_phase(time_s, dco_wave, pg_wave, level):
    """Whether the PG output runs at the DCO's period, the share by which its period
    differs, and its phase after the DCO's rising edge (rad, 0 to 2 pi, circular mean)."""
    dco_edges = measure.crossings(time_s, dco_wave, level, "rising", minimum=3)
    pg_edges = measure.crossings(time_s, pg_wave, level, "rising", minimum=3)
    dco_period = (dco_edges[-1] - dco_edges[0]) / (dco_edges.size - 1)
    pg_period = (pg_edges[-1] - pg_edges[0]) / (pg_edges.size - 1)
    difference = pg_period / dco_period - 1
    after = pg_edges[pg_edges > dco_edges[0]]
    if after.size == 0:
        raise ValueError("no PG edge after the first DCO edge")
    before = dco_edges[np.searchsorted(dco_edges, after) - 1]
    angle = 2 * math.pi * (after - before) / dco_period
    mean = math.atan2(float(np.mean(np.sin(angle))), float(np.mean(np.cos(angle))))
    return abs(difference) < LOCK_MATCH, difference, mean % (2 * math.pi)


# Runs

@dataclass(frozen=True)
class Point:
    band: int
    fine: int
    trim: int = TRIM_MID
    period: float = 0.0              # s, run length guess; 0 takes the point before's period
    start: int = 0                   # 1 starts the rings the other way round


def write_points(path: Path, points):
    """Write the code lists that a characterisation deck loops over."""
    if not points:
        raise ValueError("no points to run")
    for point in points:
        calibrate.bits("band", point.band, 5)
        calibrate.bits("fine", point.fine, 8)
        calibrate.bits("trim", point.trim, 5)
    if points[0].period <= 0:
        raise ValueError("the first point needs a period guess")

    # Repeat the last point past the count, since compose makes a lone value a scalar,
    # which ngspice cannot index
    listed = list(points) + [points[-1]]
    lines = [".control",
             f"let point_count = {len(points)}",
             "compose band_list values " + " ".join(str(p.band) for p in listed),
             "compose fine_list values " + " ".join(str(p.fine) for p in listed),
             "compose trim_list values " + " ".join(str(p.trim) for p in listed),
             "compose period_list values " + " ".join(f"{p.period:.6e}" for p in listed),
             "compose start_list values " + " ".join(str(p.start) for p in listed),
             ".endc"]
    Path(path).write_text("\n".join(lines) + "\n")


def drop_solved_warnings(text: str) -> str:
    """Drop the operating point's warnings (a singular matrix, a failed stepping method)
    that an initial transient solution follows before the next point starts."""
    kept, pending = [], []
    for line in text.splitlines():
        if sim.OP_WARNING.match(line):
            pending.append(line)
            continue
        if sim.OP_DONE.match(line):
            pending = []
        elif POINT_DONE.match(line):
            kept.extend(pending)
            pending = []
        kept.append(line)
    return "\n".join(kept + pending)


def failed_points(text: str):
    """Split a point-list log at each point's closing echo. Returns the indices of the
    points whose operating point failed, and the log with their lines left out."""
    failed, kept, block = [], [], []
    index = 0
    for line in text.splitlines():
        block.append(line)
        if POINT_DONE.match(line):
            if any(OP_FAILED.search(entry) for entry in block):
                failed.append(index)
                block = [line]
            kept.extend(block)
            block = []
            index += 1
    return failed, "\n".join(kept + block)


def last_point_stop(returncode: int, text: str, failed):
    """The log without its closing lines when ngspice exited with 1 only because the last
    point found no operating point, since batch mode then ends with "no simulations run";
    None for any other exit. text and failed are what failed_points returns."""
    lines = text.rstrip().splitlines()
    total = sum(1 for line in lines if POINT_DONE.match(line))
    closing = [line.strip() for line in lines[-len(LAST_POINT_FAILED):]]
    if returncode == 1 and failed and failed[-1] == total - 1 and closing == LAST_POINT_FAILED:
        return "\n".join(lines[:-len(LAST_POINT_FAILED)])
    return None


def run_deck(deck: Path, work: Path, name: str):
    """Run a point-list deck in its folder and return the indices of the points whose
    operating point failed.

    Every point solves its own operating point, so a warning that ngspice clears by a
    later stepping method is dropped point by point, and a point with no operating point
    is left to be run again; every other check of sim.run stays.
    """
    target = work / f"{name}.sp"
    shutil.copyfile(deck, target)
    log = work / f"{name}.log"
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise sim.SimError("SPICE_USERINIT_DIR is unset: run the bench through signoff")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, target.name], cwd=work,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = (log.read_text(errors="replace") if log.exists() else "") + (done.stdout or "")
    failed, text = failed_points(text)
    if done.returncode != 0:
        text = last_point_stop(done.returncode, text, failed)
        if text is None:
            raise sim.SimError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    sim.check_log(drop_solved_warnings(text), name)
    return failed


KINDS = {
    "dco": ("char_dco.sp", "v(ck_dco)", DCO_RUN),
    "pg": ("char_pg.sp", "v(ck_pg)", PG_RUN),
    "lock": ("char_lock.sp", None, LOCK_RUN),
}


def simulated_time(work: Path, kind: str, count: int) -> float:
    """Simulated seconds of a session, from the last sample of each point's record."""
    total = 0.0
    for k in range(count):
        path = Path(work) / f"{kind}{k}"
        if not path.exists():
            continue
        with open(path, "rb") as handle:
            handle.seek(max(0, path.stat().st_size - 400))
            tail = handle.read().decode(errors="replace").split("\n")
        rows = [line for line in tail if line.strip()]
        try:
            total += float(rows[-1].split()[0])
        except (IndexError, ValueError):
            continue
    return total


def warm_up(points) -> bool:
    """Whether a session's first point is a copy of its second, run only to warm the rings"""
    return len(points) > 1 and (points[0].band, points[0].fine, points[0].trim) == \
        (points[1].band, points[1].fine, points[1].trim)


class Runner:
    """Characterisation decks at one corner, at most WORKERS ngspice runs at a time."""

    def __init__(self, where: sim.Corner, work: Path, wire_scale: float = 1.0, log=print):
        self.where = where
        self.work = Path(work)
        self.wire_scale = wire_scale
        self.log = log
        self.points = 0
        self.cpu = 0.0
        self.simulated = {}

    def _session(self, kind, name, points, longer=1):
        deck, _, settings = KINDS[kind]
        settings = {key: value * longer if key in STRETCHED else value
                    for key, value in settings.items()}
        work = sim.prepare(self.work / name, self.where,
                           dict(settings, wire_scale=self.wire_scale))
        write_points(work / "points.spice", points)
        started, cpu = time.monotonic(), sim.cpu_minutes()
        failed = run_deck(DECKS / deck, work, deck.removesuffix(".sp"))
        cpu = 60 * (sim.cpu_minutes() - cpu)
        simulated = simulated_time(work, kind, len(points))
        self.cpu += cpu
        self.simulated[kind] = self.simulated.get(kind, 0.0) + simulated
        self.log(f"# {name}: {len(points)} {kind} points in {time.monotonic() - started:.0f} s, "
                 f"{cpu:.0f} CPU s for {simulated * 1e9:.1f} ns, "
                 f"{cpu / max(simulated * 1e9, 1e-9):.2f} CPU s/ns"
                 + (f", no operating point at {len(failed)}" if failed else ""))
        return work, failed

    def sessions(self, jobs):
        """Run (kind, name, points) jobs, or (kind, name, points, longer) with the run and
        skip times stretched, on the pool. Returns their folders and the indices of their
        points with no operating point, in order."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(self._session, *job) for job in jobs]
            folders = [future.result() for future in futures]
        self.points += sum(len(job[2]) for job in jobs)
        return folders

    def free(self, jobs):
        """Free-running frequency (Hz) by (kind, band, fine, trim) for (kind, name, points)
        jobs of kind dco or pg. A point whose record is short or unsettled, or which found
        no operating point, runs once more for RETRY_LONGER times as long, with its rings
        started the other way round."""
        found, failed = self._frequencies(jobs, self.sessions(jobs))
        if failed:
            retry = []
            for kind in sorted({kind for kind, *_ in failed}):
                points = [Point(point.band, point.fine, point.trim, 1.6 * period, 1)
                          for other, point, period, _ in failed if other == kind]
                retry.append((kind, f"retry_{kind}", points, RETRY_LONGER))
                self.log(f"# rerun {len(points)} {kind} points for longer")
            more, still = self._frequencies(retry, self.sessions(retry))
            if still:
                kind, point, _, reason = still[0]
                raise CharacterisationError(f"{kind} band {point.band} fine {point.fine} "
                                            f"trim {point.trim}: {reason}")
            found.update(more)
        return found

    def _frequencies(self, jobs, folders):
        found, failed = {}, []
        for (kind, name, points, *longer), (folder, no_start) in zip(jobs, folders):
            _, column, settings = KINDS[kind]
            skip_time = settings["skip_time"] * (longer[0] if longer else 1)
            period = points[0].period
            for k, point in enumerate(points):
                period = point.period or period

                # Leave out a session's warm-up copy of its first point, which may creep
                if k == 0 and warm_up(points):
                    continue
                if k in no_start:
                    self.log(f"# {name} point {k} (band {point.band}, fine {point.fine}, "
                             f"trim {point.trim}): no operating point")
                    failed.append((kind, point, period, "no operating point"))
                    continue
                time_s, wave = calibrate.read_wave(folder / f"{kind}{k}", column)
                try:
                    frequency = steady_frequency(time_s, wave, self.where.vdd / 2,
                                                 skip_time, LEAST_PERIODS)
                except ValueError as error:
                    self.log(f"# {name} point {k} (band {point.band}, fine {point.fine}, "
                             f"trim {point.trim}): {error}")
                    failed.append((kind, point, period, str(error)))
                    continue
                found[(kind, point.band, point.fine, point.trim)] = frequency
                period = 1 / frequency
        return found, failed

    def lock(self, points, name):
        """Wave files of the locked runs by point, split over the pool. A point with no
        operating point runs once more with its rings started the other way round."""
        chunks = [points[k::WORKERS] for k in range(WORKERS) if points[k::WORKERS]]
        jobs = [("lock", f"{name}_{k}", chunk) for k, chunk in enumerate(chunks)]
        runs, again = {}, []
        for (_, _, chunk), (folder, failed) in zip(jobs, self.sessions(jobs)):
            for k, point in enumerate(chunk):
                if k in failed:
                    again.append(point)
                else:
                    runs[point] = folder / f"lock{k}"
        if again:
            retry = [Point(p.band, p.fine, p.trim, p.period, 1) for p in again]
            (folder, failed), = self.sessions([("lock", f"{name}_retry", retry)])
            if failed:
                point = again[failed[0]]
                raise CharacterisationError(f"locked run at trim {point.trim}: no operating "
                                            f"point from either start")
            for k, point in enumerate(again):
                runs[point] = folder / f"lock{k}"
        return runs


# Characterisation

def band_curve(middle: dict, bands=BANDS):
    """Frequency (Hz) at fine 128 of every band from the measured bands.

    The band bank adds equal units of capacitance, so the period rises nearly linearly with
    the band code (19.0 to 20.1 ps a code at tt). A cubic in the code, fitted to the measured
    bands, fills the others; the 32 bands at tt lie within 0.15 % of a fit to five of them.
    Measured bands keep their own figure.
    """
    if not isinstance(middle, dict) or len(middle) < 4:
        raise ValueError("at least four bands must be measured at fine 128")
    codes = _codes("measured bands", sorted(middle))
    if codes[0] != 0 or codes[-1] != bands - 1:
        raise ValueError(f"bands 0 and {bands - 1} must be measured")
    periods = 1 / _table("frequencies at fine 128", [middle[band] for band in sorted(middle)])
    if np.any(np.diff(periods) <= 0):
        raise ValueError("the period does not rise with the band code")
    fit = np.polyfit(codes, periods, 3)
    filled = np.array([1 / middle[band] if band in middle else np.polyval(fit, band)
                       for band in range(bands)])
    if np.any(np.diff(filled) <= 0):
        raise ValueError("the fitted period does not rise with the band code")
    return 1 / filled


def dco_table(middle: dict, found: dict, bands=BANDS, codes=FINE_CODES):
    """Frequency table (Hz) at `codes` for every band, and a mask of the measured entries.

    middle holds frequencies at fine 128 by band (see band_curve), found the other measured
    points by (band, fine). The fine bank adds the same capacitance in every band, so the
    period moves from fine 128 by nearly the same time in every band (-12.96 to -12.99 ps at
    fine 0 over bands 15 to 18 at tt), and linearly in the code (within 0.02 %). In a band
    with other codes measured, the offset from fine 128 is interpolated linearly in the
    code between them; elsewhere it is interpolated linearly in the band between the bands
    where that code is known, and held beyond them.
    """
    middle_f = band_curve(middle, bands)
    offsets = {}
    for band in sorted({band for band, _ in found}):
        if not 0 <= band < bands:
            raise ValueError(f"band {band} lies outside 0 to {bands - 1}")
        measured = sorted({fine for b, fine in found if b == band} | {MID_FINE})
        periods = [1 / middle_f[band] if fine == MID_FINE
                   else 1 / float(_table(f"band {band} fine {fine}", [found[(band, fine)]])[0])
                   for fine in measured]
        if np.any(np.diff(periods) <= 0):
            raise ValueError(f"band {band}: the period does not rise with the fine code")
        offsets[band] = {fine: float(np.interp(fine, measured, periods)) - 1 / middle_f[band]
                         for fine in codes if measured[0] <= fine <= measured[-1]}
    table, mask = [], []
    for band in range(bands):
        row = []
        for fine in codes:
            known = sorted(b for b in offsets if fine in offsets[b])
            if not known:
                raise ValueError(f"fine {fine} is measured in no band")
            shift = float(np.interp(band, known, [offsets[b][fine] for b in known]))
            row.append(1 / (1 / middle_f[band] + shift))
        table.append(row)
        mask.append([fine == MID_FINE and band in middle or (band, fine) in found
                     for fine in codes])
    table = np.array(table)
    if np.any(np.diff(table, axis=1) >= 0):
        raise ValueError("the table's frequency does not fall with the fine code in every band")
    return table, mask


def fine_at(frequency, codes, frequencies):
    """Fractional fine code at which a band runs at `frequency`, and the gain there (Hz a
    code), with the period linear in the code between the measured codes."""
    codes = _codes("codes", codes)
    periods = 1 / _table("frequencies", frequencies, codes.shape)
    if np.any(np.diff(periods) <= 0):
        raise ValueError("the period does not rise with the fine code")
    if not periods[0] <= 1 / frequency <= periods[-1]:
        raise ValueError(f"the band does not hold {frequency / 1e9:.4f} GHz")
    code = float(np.interp(1 / frequency, periods, codes))
    upper = min(int(np.searchsorted(codes, code, side="right")), codes.size - 1)
    slope = (periods[upper] - periods[upper - 1]) / (codes[upper] - codes[upper - 1])
    return code, float(slope * frequency ** 2)


def trim_curve(codes, frequencies, trims=TRIMS):
    """Free-running frequency (Hz) of the PG at every trim code from a few measured codes.

    The trim units are exact multiples in a nominal run, so only the ring's own curve bends
    the period against the code, and a cubic fits it. Measured codes keep their own figure.
    """
    codes = _codes("trim codes", codes)
    if codes.size < 4 or codes[0] != 0 or codes[-1] != trims - 1:
        raise ValueError(f"at least four trim codes from 0 to {trims - 1} are needed")
    periods = 1 / _table("trim frequencies", frequencies, codes.shape)
    if np.any(np.diff(periods) >= 0):
        raise ValueError("the PG does not speed up with the trim code")
    fit = np.polyfit(codes, periods, 3)
    measured = dict(zip(codes.astype(int), periods))
    curve = np.array([measured.get(trim, np.polyval(fit, trim)) for trim in range(trims)])
    if np.any(np.diff(curve) >= 0):
        raise ValueError("the fitted trim curve does not rise in frequency")
    return 1 / curve


def replica_table(table, pg_found, codes=FINE_CODES):
    """PG over DCO at trim 16 on `codes` for every band, and a mask of measured entries.

    pg_found holds the PG's frequency by (band, fine), at codes of the DCO table. A band's
    ratio is interpolated in fine between its measured codes and held beyond them. A band
    with none is interpolated between the nearest measured bands on either side, or
    copied from the nearest one beyond the measured bands.
    """
    rows = {}
    for band in sorted({band for band, _ in pg_found}):
        measured = sorted(fine for b, fine in pg_found if b == band)
        ratio = [pg_found[(band, fine)] / table[band][codes.index(fine)] for fine in measured]
        rows[band] = [float(np.interp(fine, measured, ratio)) for fine in codes]
    if not rows:
        raise ValueError("no replica ratio measured")
    known = sorted(rows)
    filled = []
    for band in range(len(table)):
        below = [b for b in known if b <= band]
        above = [b for b in known if b >= band]
        if below and above and below[-1] != above[0]:
            low, high = below[-1], above[0]
            share = (band - low) / (high - low)
            filled.append([a + share * (b - a) for a, b in zip(rows[low], rows[high])])
        else:
            filled.append(list(rows[below[-1] if below else above[0]]))
    mask = [[(band, fine) in pg_found for fine in codes] for band in range(len(table))]
    return filled, mask


def characterise(where: sim.Corner, work: Path, wire_scale: float = 1.0, log=print) -> dict:
    """Measure the blocks at one corner. Returns the model's dco, pg and tdc sections, a
    record of what was measured, and the wall seconds and CPU minutes of each part."""
    runner = Runner(where, work, wire_scale, log)
    seconds = {}
    vdd = where.vdd
    targets = {n: n * F_REF for n in N_VALUES}
    f_4g = targets[LOCK_N]

    # Measure a few bands at fine 128 and the ends that the band search checks
    started, cpu = time.monotonic(), sim.cpu_minutes()
    log(f"# DCO: bands {', '.join(map(str, MIDDLE_BANDS))} at fine {MID_FINE}, band "
        f"{BANDS - 1} at fine {FINE_TOP} and band 0 at fine 0")
    # Warm the slowest point up first, since its ring supply settles slowest
    order = ([Point(BANDS - 1, FINE_TOP, TRIM_MID, SLOWEST_PERIOD), Point(BANDS - 1, FINE_TOP)]
             + [Point(band, MID_FINE) for band in sorted(MIDDLE_BANDS, reverse=True)]
             + [Point(0, 0)])
    found = runner.free([("dco", "dco_bands", order)])
    measured = {(band, fine): f for (_, band, fine, _), f in found.items()}
    middle = band_curve({band: measured[(band, MID_FINE)] for band in MIDDLE_BANDS})
    log("# fine 128: " + " ".join(f"{f / 1e9:.3f}" for f in middle) + " GHz")

    # Measure the band nearest 4 GHz at both ends of its fine range
    band_4g = int(np.argmin([abs(f / f_4g - 1) for f in middle]))
    ends = [(band_4g, fine) for fine in sorted(END_CODES, reverse=True)
            if (band_4g, fine) not in measured]
    points = [Point(band, fine, TRIM_MID, 1.15 / (middle[band] * (1 - 0.05 * (fine - MID_FINE)
                                                                   / MID_FINE)))
              for band, fine in ends]
    log(f"# DCO: band {band_4g} at fine {', '.join(str(fine) for _, fine in ends)}")
    found = runner.free([("dco", "dco_4g", [points[0]] + points)])
    measured.update({(band, fine): f for (_, band, fine, _), f in found.items()})
    table, dco_mask = dco_table({band: f for (band, fine), f in measured.items()
                                 if fine == MID_FINE},
                                {key: f for key, f in measured.items() if key[1] != MID_FINE})
    for band in range(BANDS):
        log(f"# band {band:2d}: " + " ".join(f"{f / 1e9:.4f}" for f in table[band]) + " GHz"
            + ("" if any(dco_mask[band]) else ", fitted"))
    codes = {n: lock_code(table, FINE_CODES, f) for n, f in targets.items()}
    for n, (band, fine) in codes.items():
        log(f"# N={n}: band {band} at fine {fine:.1f}")
    end_f = [measured[(band_4g, fine)] for fine in END_CODES]
    fine_4g, k_dco = fine_at(f_4g, END_CODES, end_f)
    lock_fine = int(round(fine_4g))
    lock_f = 1 / float(np.interp(lock_fine, END_CODES, 1 / np.asarray(end_f)))
    log(f"# band {band_4g}: 4 GHz at fine {fine_4g:.1f}, K_DCO {k_dco / 1e6:.3f} MHz a code")
    seconds["dco"] = (time.monotonic() - started, sim.cpu_minutes() - cpu)

    # Run the replica at fine 128 on the bands of N = 8, 12 and 16, and the trim curve at
    # the code nearest 4 GHz
    started, cpu = time.monotonic(), sim.cpu_minutes()
    replica_bands = sorted({codes[n][0] for n in REPLICA_N} | {band_4g}, reverse=True)
    pg_points = [Point(band, MID_FINE, TRIM_MID, 1.2 / middle[band]) for band in replica_bands]
    trims = [Point(band_4g, lock_fine, trim, 1 / (f_4g * (0.78 + 0.012 * trim)))
             for trim in TRIM_CODES]
    log(f"# PG: replica on bands {', '.join(map(str, replica_bands))}, trim curve on band "
        f"{band_4g} at fine {lock_fine}, trims {', '.join(map(str, TRIM_CODES))}")
    # Run the trims upwards in a session of their own, from a long warm-up at the lowest
    # current, since the PG's supply settles slowly there (trim 0 drifted by 0.4 % after
    # trim 16 and by 0.23 % after a warm-up of 3 ns at ss_hot)
    warm = Point(band_4g, lock_fine, TRIM_CODES[0], SLOWEST_PERIOD)
    found = runner.free([("pg", "pg_replica", [pg_points[0]] + pg_points),
                         ("pg", "pg_trim", [warm] + trims)])
    seconds["pg"] = (time.monotonic() - started, sim.cpu_minutes() - cpu)

    # Form the replica and trim ratios
    pg_found = {(band, MID_FINE): found[("pg", band, MID_FINE, TRIM_MID)]
                for band in replica_bands}
    replica_ratio, replica_mask = replica_table(table, pg_found)
    log(f"# replica ratio at fine {MID_FINE} on bands {', '.join(map(str, replica_bands))}: "
        + " ".join(f"{pg_found[(band, MID_FINE)] / table[band][FINE_CODES.index(MID_FINE)]:.4f}"
                   for band in replica_bands))
    trim_measured = [found[("pg", band_4g, lock_fine, trim)] for trim in TRIM_CODES]
    trim_free = trim_curve(TRIM_CODES, trim_measured)
    trim_ratio = [float(f / lock_f) for f in trim_free]
    trim_steps = np.diff(trim_free) / trim_free[:-1]
    log("# trim ratio: " + " ".join(f"{r:.4f}" for r in trim_ratio))
    log(f"# trim steps {100 * trim_steps.min():.2f} to {100 * trim_steps.max():.2f} % a code")

    # Lock the PG at detunings around zero
    started, cpu = time.monotonic(), sim.cpu_minutes()
    detune_free = np.asarray(trim_ratio) - 1
    chosen = sorted({int(np.argmin(np.abs(detune_free - target))) for target in DETUNE_TARGETS})
    lock_points = [Point(band_4g, lock_fine, trim, 1 / lock_f) for trim in chosen]
    log(f"# locked runs at trims {', '.join(map(str, chosen))}, free-running detuning "
        + ", ".join(f"{100 * detune_free[t]:+.2f} %" for t in chosen))
    runs = runner.lock(lock_points, "lock")
    detunes, phases, locked, differences = [], [], [], []
    for point in lock_points:
        time_s, dco_wave = calibrate.read_wave(runs[point], "v(ck_dco)")
        _, pg_wave = calibrate.read_wave(runs[point], "v(out0)")
        held, difference, phase = lock_phase(time_s, dco_wave, pg_wave, vdd / 2)
        detunes.append(float(detune_free[point.trim]))
        phases.append(phase)
        locked.append(bool(held))
        differences.append(difference)
        log(f"# trim {point.trim}: detuning {100 * detunes[-1]:+.2f} %, "
            f"{'locked' if held else 'not locked'}, period off by {100 * difference:+.4f} %, "
            f"PG output {math.degrees(phase):.1f} deg after the DCO edge")
    inside = [k for k, held in enumerate(locked) if held]
    if len(inside) < 3:
        raise CharacterisationError(f"{len(inside)} of {len(locked)} runs locked, "
                                    f"three are needed for the lock range")
    unwrapped = np.unwrap([phases[k] for k in inside])
    lock_range, phase_zero, sign, residual = adler_fit([detunes[k] for k in inside], unwrapped)
    outside = [abs(detunes[k]) for k, held in enumerate(locked) if not held]
    if outside and min(outside) < lock_range:
        raise CharacterisationError(f"a run at {100 * min(outside):.2f} % detuning did not "
                                    f"lock, inside the fitted range {100 * lock_range:.2f} %")
    log(f"# lock range {100 * lock_range:.2f} % from the Adler fit, residual "
        f"{math.degrees(residual):.2f} deg")

    # Take the TDC edges from the run nearest zero detuning
    nearest = min(inside, key=lambda k: abs(detunes[k]))
    path = runs[lock_points[nearest]]
    time_s, _ = calibrate.read_wave(path, "v(tap0)")
    taps = [calibrate.read_wave(path, f"v(tap{k})")[1] for k in range(STEPS)]
    pairs = [measure.crossings(time_s, taps[k] - taps[(k + STEPS // 2) % STEPS], 0.0,
                               "rising", minimum=3) for k in range(STEPS)]
    edges, periods = edge_errors(pairs, 1 / lock_f)
    log(f"# TDC edges at trim {lock_points[nearest].trim} over {periods} periods: "
        + " ".join(f"{1e12 * e:+.2f}" for e in edges) + " ps")
    seconds["lock"] = (time.monotonic() - started, sim.cpu_minutes() - cpu)

    sections = {
        "dco": {"fine_codes": list(FINE_CODES), "freq_hz": table.tolist()},
        "pg": {"trim_codes": list(range(TRIMS)), "trim_ratio": trim_ratio,
               "replica_ratio": replica_ratio, "lock_range_frac": lock_range, "adler": True},
        "tdc": {"edges_ps_at_4ghz": [1e12 * e for e in edges]},
    }
    record = {
        "dco_measured": dco_mask,
        "dco_4g": {"band": band_4g, "fine_codes": list(END_CODES), "freq_hz": end_f,
                   "fine_4g": fine_4g},
        "lock_codes": {str(n): {"band": band, "fine": fine} for n, (band, fine) in codes.items()},
        "k_dco_hz_per_code_4g": k_dco,
        "replica_measured": replica_mask,
        "trim_point": {"band": band_4g, "fine": lock_fine, "dco_hz": lock_f,
                       "trim_codes_measured": list(TRIM_CODES), "pg_free_hz": trim_measured,
                       "step_max": float(np.max(np.abs(trim_steps)))},
        "lock_runs": {"trim": chosen, "detune_frac": detunes, "phase_rad": phases,
                      "locked": locked, "period_difference": differences,
                      "phase_zero_rad": phase_zero, "phase_sign": sign,
                      "fit_residual_rad": residual},
        "tdc_trim": lock_points[nearest].trim, "tdc_detune_frac": detunes[nearest],
        "points": runner.points,
        "codes_4g": {"band": band_4g, "fine": lock_fine,
                     "trim": int(np.argmin(np.abs(detune_free))), "dco_hz": lock_f,
                     "pg_hz": float(trim_free[int(np.argmin(np.abs(detune_free)))])},
    }
    return sections, record, seconds
