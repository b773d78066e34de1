#!/usr/bin/env python3
"""CICLA model runs"""

import argparse
import copy
import fcntl
import json
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BUILD = ROOT / "build" / "model"
BINARY = BUILD / "obj" / "cicla_model"
RTL_LIST = ROOT / "rtl" / "cicla_ctrl.f"
MODEL_SOURCES = [MODEL / name for name in (
    "cicla_model_pkg.sv", "cicla_model_reference.sv", "cicla_model_dco.sv", "cicla_model_pg.sv",
    "cicla_model_tdc.sv", "cicla_model_counter.sv", "cicla_model.sv")]
# C++ that only the Verilator build takes
MODEL_HELPERS = [MODEL / "cicla_model_split.cpp"]
# Full optimisation of the generated C++, whose default is -Os; never -march=native
BUILD_FLAGS = ("-O3", "--x-assign", "fast", "--x-initial", "fast",
               "-MAKEFLAGS", "OPT_FAST=-O3 OPT_SLOW=-O1 OPT_GLOBAL=-O3")

F_REF = 250e6
REF_PERIOD = 1 / F_REF
REF_PS = 4000
BANDS = 32
TRIMS = 32
N_VALUES = tuple(range(8, 17))
STATES = ("BIAS", "BAND", "GAIN", "FLL", "TRIM", "PHASE", "LOCKED", "FAIL")
LOCK_LIMIT_US = 10.0
TARGET_BANDWIDTH = 5e6

# Registers
CONTROL, N_REGISTER, PRESET_CODES, PRESET_TRIM, PRESET_PHASE = 0, 1, 2, 3, 4
STATUS, CODES, GAINS, KDCO = 5, 6, 7, 8

# Columns of the model's cycle log
LOG_COLUMNS = ("cycle", "state", "locked", "lock_lost", "fail", "band", "fine", "trim", "inj_en",
               "sel_pg", "P", "e", "P_model", "out_phase", "modulation_ps", "offset_ps",
               "f_dco", "f_pg_free", "pg_lag")

# Columns of the model's trace, a shorter log for long runs
TRACE_COLUMNS = ("cycle", "locked", "e", "fine", "out_phase", "modulation_ps")

# Jitter transfer: frequencies are multiples of 0.1 MHz, so that each block of
# 2500 cycles holds whole periods
TRANSFER_FREQUENCIES = (0.5e6, 0.8e6, 1.2e6, 2.0e6, 3.0e6, 4.0e6, 5.0e6, 6.0e6, 7.0e6,
                        8.5e6, 12.0e6, 20.0e6)
BLOCK_CYCLES = 2500
TRANSFER_BLOCKS = 16
TRANSFER_SETTLE = 2500
MODULATION_PS = 1.0
SETTLE_CYCLES = 500_000
GAIN_READ_CYCLES = 4096

START_CYCLE = 4
COLD_START_CYCLES = 3500
PRESET_OFFSET = 24


class ModelError(RuntimeError):
    """A model run that could not run or gave no answer"""


def progress(text: str):
    print(f"# {text}", flush=True)


# Parameters

def _section(params: dict, name: str, keys, source: str) -> dict:
    if name not in params:
        raise ModelError(f"{source}: section {name} is missing")
    section = params[name]
    if not isinstance(section, dict):
        raise ModelError(f"{source}: section {name} is not an object")
    for key in keys:
        if key not in section:
            raise ModelError(f"{source}: key {name}.{key} is missing")
    return section


def _numbers(values, shape, what: str, source: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{source}: {what} is not numeric") from None
    if array.shape != shape:
        raise ModelError(f"{source}: {what} has shape {array.shape}, {shape} expected")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{source}: {what} holds NaN or infinite values")
    return array


def load_params(path) -> dict:
    """Read and check a model parameter file; every key is required."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: parameter file is missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a JSON object")
    source = str(path)
    for key in ("corner", "source", "f_ref_hz"):
        if key not in params:
            raise ModelError(f"{source}: key {key} is missing")
    if not isinstance(params["f_ref_hz"], (int, float)) or abs(params["f_ref_hz"] / F_REF - 1) > 1e-9:
        raise ModelError(f"{source}: f_ref_hz is {params['f_ref_hz']}, the model runs at 250 MHz")

    dco = _section(params, "dco", ("fine_codes", "freq_hz"), source)
    codes = _numbers(dco["fine_codes"], (len(dco["fine_codes"]),), "dco.fine_codes", source)
    if codes.size < 3 or codes[0] != 0 or codes[-1] != 255 or np.any(np.diff(codes) <= 0):
        raise ModelError(f"{source}: dco.fine_codes must rise from 0 to 255 with at least 3 codes")
    freq = _numbers(dco["freq_hz"], (BANDS, codes.size), "dco.freq_hz", source)
    if np.any(freq <= 0):
        raise ModelError(f"{source}: dco.freq_hz holds a frequency at or below zero")

    pg = _section(params, "pg", ("trim_codes", "trim_ratio", "replica_ratio", "lock_range_frac"),
                  source)
    trims = _numbers(pg["trim_codes"], (TRIMS,), "pg.trim_codes", source)
    if not np.array_equal(trims, np.arange(TRIMS)):
        raise ModelError(f"{source}: pg.trim_codes must be 0 to 31")
    trim_ratio = _numbers(pg["trim_ratio"], (TRIMS,), "pg.trim_ratio", source)
    replica = _numbers(pg["replica_ratio"], (BANDS, codes.size), "pg.replica_ratio", source)
    if np.any(trim_ratio <= 0) or np.any(replica <= 0):
        raise ModelError(f"{source}: pg ratios must be positive")
    lock_range = float(_numbers(pg["lock_range_frac"], (), "pg.lock_range_frac", source))
    if not 0 < lock_range <= 0.5:
        raise ModelError(f"{source}: pg.lock_range_frac is {lock_range}")
    if pg.get("adler") is not True:
        if "offset_rad_per_frac" in pg:
            raise ModelError(f"{source}: pg.offset_rad_per_frac is not modelled, give adler: true")
        raise ModelError(f"{source}: key pg.adler is missing or not true")

    tdc = _section(params, "tdc", ("edges_ps_at_4ghz",), source)
    edges = _numbers(tdc["edges_ps_at_4ghz"], (8,), "tdc.edges_ps_at_4ghz", source)
    if np.any(np.abs(edges) >= 31.25 / 2):
        raise ModelError(f"{source}: a TDC edge error of half a step or more")

    counter = _section(params, "counter", ("sync_cycles",), source)
    sync = counter["sync_cycles"]
    if not isinstance(sync, int) or isinstance(sync, bool) or not 1 <= sync <= 8:
        raise ModelError(f"{source}: counter.sync_cycles is {sync!r}")

    noise_keys = ("dco_sigma_ps_per_cycle", "pg_white_ps", "ref_white_ps", "dco_flicker_corner_hz")
    noise = _section(params, "noise", noise_keys, source)
    for key in noise_keys:
        value = float(_numbers(noise[key], (), f"noise.{key}", source))
        if value < 0:
            raise ModelError(f"{source}: noise.{key} is negative")
    return params


def scale_noise(params: dict, kind: str = "both", scale: float = 1.0) -> dict:
    """A copy of the parameters with the white noise (PG and reference), the accumulating
    noise (DCO) or both scaled by scale, and the other kind removed."""
    if kind not in ("both", "white", "accumulating") or not scale >= 0:
        raise ModelError(f"noise: kind {kind!r} or scale {scale!r} not understood")
    params = copy.deepcopy(params)
    noise = params["noise"]
    white = 0.0 if kind == "accumulating" else scale
    accumulating = 0.0 if kind == "white" else scale
    noise["pg_white_ps"] *= white
    noise["ref_white_ps"] *= white
    noise["dco_sigma_ps_per_cycle"] *= accumulating
    return params


def _line(key: str, values) -> str:
    values = list(np.ravel(np.asarray(values, dtype=float)))
    return f"{key} {len(values)} " + " ".join(f"{value:.12g}" for value in values) + "\n"


def write_params(params: dict, folder: Path) -> Path:
    """Write the checked parameters as the plain files that the model reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    dco, pg, noise = params["dco"], params["pg"], params["noise"]
    (folder / "dco.txt").write_text(_line("fine_codes", dco["fine_codes"])
                                    + _line("freq_hz", dco["freq_hz"]))
    (folder / "pg.txt").write_text(_line("trim_ratio", pg["trim_ratio"])
                                   + _line("fine_codes", dco["fine_codes"])
                                   + _line("replica_ratio", pg["replica_ratio"])
                                   + _line("lock_range_frac", pg["lock_range_frac"])
                                   + _line("adler", 1))
    (folder / "tdc.txt").write_text(_line("edges_ps_at_4ghz", params["tdc"]["edges_ps_at_4ghz"]))
    (folder / "counter.txt").write_text(_line("sync_cycles", params["counter"]["sync_cycles"]))
    (folder / "noise.txt").write_text("".join(_line(key, noise[key]) for key in (
        "dco_sigma_ps_per_cycle", "pg_white_ps", "ref_white_ps", "dco_flicker_corner_hz")))
    return folder


# Build

def sources() -> list:
    if not RTL_LIST.exists():
        raise ModelError(f"{RTL_LIST} is missing")
    rtl = [ROOT / line.strip() for line in RTL_LIST.read_text().splitlines() if line.strip()]
    return MODEL_SOURCES + rtl


def build(jobs: int = 2) -> Path:
    """Build the model in Verilator unless the binary is newer than every source."""
    BUILD.mkdir(parents=True, exist_ok=True)
    files = sources() + MODEL_HELPERS
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise ModelError("model sources missing: " + ", ".join(missing))
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", *BUILD_FLAGS,
               "--build-jobs", str(jobs), "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--Mdir", str(BUILD / "obj"), "--top-module", "cicla_model", "-o", "cicla_model",
               *(str(path) for path in files)]
    # Rebuild on a newer source or on other build flags
    recipe = BUILD / "build.cmd"
    wanted = " ".join(command[:command.index("--build-jobs")] + command[command.index("--Mdir"):])
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        newest = max(path.stat().st_mtime for path in files + [RTL_LIST])
        if (BINARY.exists() and BINARY.stat().st_mtime > newest and recipe.exists()
                and recipe.read_text() == wanted):
            return BINARY
        progress(f"building the model in Verilator, {len(files)} files")
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        (BUILD / "build.log").write_text(done.stdout)
        if done.returncode != 0 or not BINARY.exists():
            raise ModelError(f"Verilator build failed, see {BUILD / 'build.log'}")
        recipe.write_text(wanted)
        progress(f"model built in {time.monotonic() - start:.0f} s")
    return BINARY


# Scripts and runs

class Script:
    """Commands to the model, each at a reference cycle"""

    def __init__(self):
        self.lines = []

    def add(self, cycle: int, command: str, first: float = 0, second: float = 0):
        if self.lines and cycle < self.lines[-1][0]:
            raise ModelError(f"script command {command} at cycle {cycle} is out of order")
        self.lines.append((int(cycle), command, first, second))

    def write(self, path: Path):
        Path(path).write_text("".join(f"{cycle} {command} {first:.12g} {second:.12g}\n"
                                      for cycle, command, first, second in self.lines))


@dataclass
class Result:
    """The cycle log, register reads, state changes and assertion failures of one run"""
    name: str
    log: np.ndarray
    trace: np.ndarray
    reads: list = field(default_factory=list)
    changes: list = field(default_factory=list)
    assertions: list = field(default_factory=list)
    failures: int = 0
    cycles: int = 0
    seconds: float = 0.0
    dropped: int = None

    def column(self, name: str) -> np.ndarray:
        return self.log[:, LOG_COLUMNS.index(name)]

    def traced(self, name: str) -> np.ndarray:
        return self.trace[:, TRACE_COLUMNS.index(name)]

    def read_values(self, address: int) -> list:
        return [(cycle, value) for cycle, where, value in self.reads if where == address]


def parse_output(name: str, text: str) -> tuple:
    """Reads, state changes, assertion lines and the summary of the model's output."""
    reads, changes, assertions, summary, logic_errors = [], [], [], None, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "read" and len(words) == 4:
                reads.append(tuple(int(word) for word in words[1:]))
            elif words[0] == "state" and len(words) == 15:
                change = {"cycle": int(words[1]), "state": int(words[2])}
                change.update((key, int(value)) for key, value in zip(words[3::2], words[4::2]))
                changes.append(change)
            elif words[0] == "ASSERT":
                assertions.append(line.strip())
            elif "%Error" in line and "Assertion failed" in line:
                # The logic's own assertions, stamped with the time in ps
                stamp = re.match(r"^\[(\d+)\]", line)
                cycle = int(stamp.group(1)) // REF_PS + 1 if stamp else -1
                assertions.append(f"LOGIC cycle {cycle}: {line.split('Assertion failed', 1)[1].strip()}")
                logic_errors += 1
            elif words[0] == "dropped" and len(words) == 2:
                int(words[1])
            elif words[0] in ("state", "read", "branch", "dropped"):
                raise ValueError
            elif words[0] == "summary" and len(words) == 5:
                summary = (int(words[2]), int(words[4]))
        except ValueError:
            raise ModelError(f"{name}: garbled model line '{line}'") from None
    if summary is None:
        raise ModelError(f"{name}: the model printed no summary")
    return reads, changes, assertions, (summary[0], summary[1] + logic_errors)


def split_output(name: str, text: str) -> list:
    """The output of each branch of a run, each with the common part before the split, and
    the cycle at which each branch's lock dropped where the run stopped on it."""
    parts = re.split(r"^branch (\d+) (\d+)\n", text, flags=re.MULTILINE)
    common, branches = parts[0], parts[1:]
    if len(branches) not in (0, 6) or [int(word) for word in branches[0::3]] != [0, 1][:len(branches) // 3]:
        raise ModelError(f"{name}: the model's branches are garbled or incomplete")
    texts = [common + body for body in branches[2::3]] if branches else [common]
    drops = []
    for body in texts:
        found = re.findall(r"^dropped (\d+)$", body, flags=re.MULTILINE)
        drops.append(int(found[-1]) if found else None)
    return list(zip(texts, drops))


LOG_FILE, TRACE_FILE = "log.bin", "trace.bin"


def read_log(name: str, path, columns=LOG_COLUMNS) -> np.ndarray:
    """Rows of a binary log: every value a little-endian 64-bit real, one row a cycle. A list
    of paths is read as one log, in order."""
    paths = [Path(item) for item in path] if isinstance(path, (list, tuple)) else [Path(path)]
    parts = []
    for part in paths:
        if not part.exists():
            raise ModelError(f"{name}: {part} is missing")
        data = np.fromfile(part, dtype="<f8")
        if data.size % len(columns):
            raise ModelError(f"{name}: {part} is garbled ({data.size} values)")
        parts.append(data.reshape(-1, len(columns)))
    log = np.concatenate(parts)
    if log.size and not np.all(np.isfinite(log)):
        raise ModelError(f"{name}: {', '.join(map(str, paths))} holds NaN or infinite values")
    return log


def run_branches(name: str, params: dict, script: Script, work: Path, seed: int = 1) -> list:
    """Run the model on a script in its own folder, and return one result for each branch of
    the run: two where the script splits it, otherwise one."""
    binary = build()
    work = Path(work).resolve() / name
    work.mkdir(parents=True, exist_ok=True)
    folder = write_params(params, work / "params")
    script.write(work / "script.txt")
    log, trace = work / LOG_FILE, work / TRACE_FILE
    for path in work.glob("*.bin*"):
        path.unlink()
    start = time.monotonic()
    # Count the logic's own assertion errors rather than stop at the first
    done = subprocess.run([str(binary), f"+params={folder}", f"+script={work / 'script.txt'}",
                           f"+log={log}", f"+trace={trace}", f"+seed={seed}",
                           "+verilator+error+limit+1000000"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    (work / "model.out").write_text(done.stdout)
    if done.returncode != 0:
        tail = "; ".join(done.stdout.strip().splitlines()[-3:])
        raise ModelError(f"{name}: model exited with {done.returncode}: {tail}")
    branches = split_output(name, done.stdout)
    results = []
    for k, (text, dropped) in enumerate(branches):
        label = name if len(branches) == 1 else f"{name} branch {k}"
        reads, changes, assertions, (cycles, failures) = parse_output(label, text)
        if len(assertions) > failures:
            raise ModelError(f"{label}: {failures} assertion failures counted, "
                             f"{len(assertions)} printed")
        logs, traces = [log], [trace]
        if len(branches) > 1:
            logs.append(Path(f"{log}.{k}"))
            traces.append(Path(f"{trace}.{k}"))
        results.append(Result(label, read_log(label, logs), read_log(label, traces, TRACE_COLUMNS),
                              reads, changes, assertions, failures, cycles, seconds, dropped))
    return results


def run(name: str, params: dict, script: Script, work: Path, seed: int = 1) -> Result:
    """Run the model on a script in its own folder."""
    results = run_branches(name, params, script, work, seed)
    if len(results) != 1:
        raise ModelError(f"{name}: the script splits the run, use run_branches")
    return results[0]


def control_word(enable=True, auto_relock=True, preset=False, gain_cal=True, clear=False) -> int:
    return int(enable) | int(auto_relock) << 1 | int(preset) << 2 | int(gain_cal) << 3 | int(clear) << 4


def state_sequence(result: Result) -> list:
    """Names of the states that a run went through, in order, repeats dropped: from the
    cycle log where it covers the run, else from the state changes that the model printed."""
    states = (result.column("state") if result.log.size
              else [change["state"] for change in result.changes])
    names = []
    for state in states:
        name = STATES[int(state)]
        if not names or names[-1] != name:
            names.append(name)
    return names


# (a) Cold start

# The enabling write lands on the clock edge that ends its cycle
ENABLE_CYCLE = START_CYCLE + 2


def cold_start_script(n: int) -> Script:
    """Reset, write N and enable, log every cycle and read the gains and status at the end."""
    script = Script()
    script.add(START_CYCLE, "log", 1)
    script.add(START_CYCLE, "write", N_REGISTER, n)
    script.add(START_CYCLE + 1, "write", CONTROL, control_word())
    script.add(START_CYCLE + 1, "expect_lock", round(LOCK_LIMIT_US * 1e-6 / REF_PERIOD) + 1)
    script.add(START_CYCLE + COLD_START_CYCLES - 2, "read", GAINS)
    script.add(START_CYCLE + COLD_START_CYCLES - 1, "read", STATUS)
    script.add(START_CYCLE + COLD_START_CYCLES, "end")
    return script


def state_spans(result: Result, start: int = ENABLE_CYCLE) -> list:
    """Each state that the logged cycles pass through from start on, as (name, first cycle
    counted from start, cycles spent); the last one runs to the end of the log."""
    cycles = result.column("cycle").astype(int)
    states = result.column("state").astype(int)
    rows = np.flatnonzero(cycles >= start)
    if rows.size == 0:
        raise ModelError(f"{result.name}: no cycle logged from cycle {start} on")
    spans = []
    for row in rows:
        name = STATES[states[row]]
        if spans and spans[-1][0] == name:
            spans[-1][2] += 1
        else:
            spans.append([name, int(cycles[row]) - start, 1])
    return [tuple(span) for span in spans]


def cold_start(params: dict, work: Path, n_values=N_VALUES, seed: int = 1) -> list:
    """Cold start from reset for each N: lock time, state sequence and codes."""
    rows = []
    for n in n_values:
        result = run(f"cold_start_n{n}", params, cold_start_script(n), work, seed)
        locked = result.column("locked")
        cycles = result.column("cycle")
        start = ENABLE_CYCLE
        hits = np.flatnonzero(locked > 0)
        lock_cycle = int(cycles[hits[0]]) if hits.size else None
        row = {
            "n": n,
            "lock_time_us": None if lock_cycle is None else (lock_cycle - start) * REF_PERIOD * 1e6,
            "states": state_sequence(result),
            "band": int(result.column("band")[-1]),
            "fine": int(result.column("fine")[-1]),
            "trim": int(result.column("trim")[-1]),
            "gain_index": result.read_values(GAINS)[-1][1] >> 5 & 15,
            "pg_detune_pct": _detune_after_phase(result),
            "assertions": result.failures,
            "seconds": result.seconds,
        }
        lock_text = ("no lock" if row["lock_time_us"] is None
                     else f"locked in {row['lock_time_us']:.2f} us")
        progress(f"cold start N = {n}: {lock_text}, {' '.join(row['states'])}, band {row['band']} "
                 f"fine {row['fine']} trim {row['trim']}, PG {row['pg_detune_pct']:+.2f} % of the "
                 f"DCO, {result.failures} assertion failures, {result.seconds:.1f} s")
        for line in result.assertions[:5]:
            progress(f"  {line}")
        rows.append(row)
    return rows


def _detune_after_phase(result: Result) -> float:
    """PG free-running frequency against the DCO, in %, over the last logged cycles."""
    ratio = result.column("f_pg_free")[-100:] / result.column("f_dco")[-100:]
    return float(100 * (np.mean(ratio) - 1))


def worst_lock_time(rows) -> float:
    """Largest lock time over the rows; a start that never locked is an error."""
    if not rows:
        raise ModelError("no cold start ran")
    missing = [row["n"] for row in rows if row["lock_time_us"] is None]
    if missing:
        raise ModelError(f"no lock for N = {', '.join(str(n) for n in missing)}")
    return max(row["lock_time_us"] for row in rows)


# Lock-in detection, bandwidth and phase margin

def output_timing_ps(out_phase, n: int) -> np.ndarray:
    """Output timing deviation (ps, late positive) from the output phase in TDC steps
    at successive reference cycles, with its mean removed."""
    phase = np.asarray(out_phase, dtype=float)
    cycles = np.arange(phase.size)
    step_ps = 1e12 * REF_PERIOD / (8 * n)
    timing = -(phase - phase[0] - 8 * n * cycles) * step_ps
    return timing - timing.mean()


def lock_in(output, modulation, frequency: float, blocks: int) -> tuple:
    """Complex ratio of the output to the modulation at one frequency, and its standard
    error from the spread of equal blocks. Samples are one a reference cycle, each block
    must hold whole periods, and a linear trend of the output is removed per block."""
    output = np.asarray(output, dtype=float)
    modulation = np.asarray(modulation, dtype=float)
    if output.shape != modulation.shape or output.ndim != 1:
        raise ModelError("lock-in: output and modulation differ in shape")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(modulation))):
        raise ModelError("lock-in: NaN or infinite samples")
    if blocks < 2 or output.size % blocks:
        raise ModelError(f"lock-in: {output.size} samples do not split into {blocks} blocks")
    length = output.size // blocks
    periods = frequency * length * REF_PERIOD
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ModelError(f"lock-in: a block of {length} cycles holds {periods:.4f} periods "
                         f"of {frequency / 1e6:.3f} MHz")
    cycles = np.arange(length)
    carrier = np.exp(-2j * math.pi * frequency * REF_PERIOD * cycles)
    ratios = []
    for k in range(blocks):
        part = output[k * length:(k + 1) * length]
        drive = modulation[k * length:(k + 1) * length]
        fit = np.polyfit(cycles, part, 1)
        part = part - np.polyval(fit, cycles)
        reference = np.sum(drive * carrier)
        if abs(reference) < 1e-9 * length:
            raise ModelError("lock-in: the modulation is absent")
        ratios.append(np.sum(part * carrier) / reference)
    ratios = np.array(ratios)
    mean = complex(ratios.mean())
    error = float(math.hypot(ratios.real.std(ddof=1), ratios.imag.std(ddof=1)) / math.sqrt(blocks))
    return mean, error


def _check_response(frequencies, transfer):
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size < 3 or transfer.shape != frequencies.shape:
        raise ModelError("response: at least 3 frequencies with one value each are needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(transfer))):
        raise ModelError("response: NaN or infinite values")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("response: frequencies must be positive and rising")
    return frequencies, transfer


def _first_fall(frequencies, values, level) -> float:
    """Frequency where values first fall through level, interpolated in log-log."""
    above = values >= level
    for k in range(values.size - 1):
        if above[k] and not above[k + 1]:
            x0, x1 = math.log(frequencies[k]), math.log(frequencies[k + 1])
            y0, y1 = math.log(values[k]), math.log(values[k + 1])
            return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))
    raise ModelError(f"response: no fall through {level:.4f} between "
                     f"{frequencies[0] / 1e6:.3g} and {frequencies[-1] / 1e6:.3g} MHz")


def bandwidth(frequencies, transfer) -> float:
    """-3 dB frequency of a jitter transfer (Hz)."""
    frequencies, transfer = _check_response(frequencies, transfer)
    return _first_fall(frequencies, np.abs(transfer), 1 / math.sqrt(2))


def phase_margin(frequencies, transfer) -> tuple:
    """Phase margin (degrees) and crossover (Hz) of the open-loop gain H/(1 - H)."""
    frequencies, transfer = _check_response(frequencies, transfer)
    if np.any(transfer == 1):
        raise ModelError("response: H = 1 exactly, the open-loop gain is infinite")
    loop = transfer / (1 - transfer)
    crossover = _first_fall(frequencies, np.abs(loop), 1.0)
    angle = np.unwrap(np.angle(loop))
    k = int(np.searchsorted(frequencies, crossover))
    share = ((math.log(crossover) - math.log(frequencies[k - 1]))
             / (math.log(frequencies[k]) - math.log(frequencies[k - 1])))
    at_crossover = angle[k - 1] + share * (angle[k] - angle[k - 1])
    at_crossover -= 2 * math.pi * math.ceil(at_crossover / (2 * math.pi))
    return 180 + math.degrees(at_crossover), crossover


def worst_bandwidth(values, target: float = TARGET_BANDWIDTH) -> float:
    """The bandwidth furthest from the target, in log terms."""
    values = [float(value) for value in values]
    if not values or not all(value > 0 and math.isfinite(value) for value in values):
        raise ModelError("bandwidths: none given, or one not positive")
    return max(values, key=lambda value: abs(math.log(value / target)))


def worst_margin(values) -> float:
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError("phase margins: none given, or one not finite")
    return min(values)


# (b) Jitter transfer in lock

def _lock_script(n: int, settle: int) -> tuple:
    """Cold start at N, then hold lock with the gain calibration on for settle cycles,
    reading the gains as it goes. Returns the script and the cycle it reaches."""
    script = Script()
    script.add(START_CYCLE, "write", N_REGISTER, n)
    script.add(START_CYCLE + 1, "write", CONTROL, control_word())
    script.add(START_CYCLE + 1, "expect_lock", round(LOCK_LIMIT_US * 1e-6 / REF_PERIOD) + 1)
    cycle = START_CYCLE + COLD_START_CYCLES
    script.add(cycle, "steady", 1)
    for k in range(cycle, cycle + settle, GAIN_READ_CYCLES):
        script.add(k, "read", GAINS)
    return script, cycle + settle


def jitter_transfer(params: dict, n: int, work: Path, seed: int = 1, settle: int = SETTLE_CYCLES,
                    frequencies=TRANSFER_FREQUENCIES, blocks: int = TRANSFER_BLOCKS,
                    workers: int = 2, index: int = None) -> dict:
    """Lock at N, let the gain calibration settle, freeze it, then measure the jitter
    transfer with a 1 ps reference phase modulation at each frequency. With an index
    given, the calibration is frozen at lock and the lock gain index forced to it instead.

    Two runs with the same noise seeds take the modulation with opposite signs, and the
    transfer is taken from the difference of their outputs. The noise that both runs
    share cancels, which cuts the lock-in's error about fourfold at the cost of one run.
    Both runs are one model run that splits after the calibration is frozen, so the cold
    start and the calibration are simulated once. A run whose lock drops in a measured
    window stops there, and the drop is raised as an error. The workers argument is
    kept for callers and unused, since the two branches run one after the other."""
    script, cycle = _lock_script(n, 0 if index is not None else settle)
    script.add(cycle, "write", CONTROL, control_word(gain_cal=False))
    if index is not None:
        script.add(cycle + 1, "force_index", index)
    script.add(cycle + 2, "read", GAINS)
    cycle += 3
    script.add(cycle, "split")
    windows = []
    for frequency in frequencies:
        script.add(cycle, "modulate", MODULATION_PS, frequency)
        start = cycle + TRANSFER_SETTLE
        script.add(start, "trace", 1)
        script.add(start, "stop_on_drop", 1)
        cycle = start + blocks * BLOCK_CYCLES
        script.add(cycle, "trace", 0)
        script.add(cycle, "stop_on_drop", 0)
        windows.append((frequency, start, cycle))
    script.add(cycle, "modulate", 0, 0)
    script.add(cycle + 1, "read", STATUS)
    script.add(cycle + 2, "end")
    start_text = (f"lock gain index forced to {index}" if index is not None else
                  f"{settle} cycles ({settle * REF_PERIOD * 1e3:.2f} ms) of gain calibration")
    progress(f"jitter transfer N = {n}: {start_text}, then {len(frequencies)} frequencies of "
             f"{blocks} x {BLOCK_CYCLES} cycles each, in a run that splits in two with opposite "
             f"modulation")
    plus, minus = run_branches(f"transfer_n{n}", params, script, work, seed)
    results = {1: plus, -1: minus}

    # Count the losses of lock before the split, which the calibration went through
    split_cycle = windows[0][1] - TRANSFER_SETTLE
    drops = sum(1 for before, after in zip(plus.changes, plus.changes[1:])
                if after["cycle"] < split_cycle and before["locked"] and not after["locked"])
    if drops:
        progress(f"transfer N = {n}: lock dropped {drops} times before the calibration was frozen")
    for sign, result in results.items():
        if result.dropped is not None:
            frequency = next((f for f, first, last in windows if first <= result.dropped <= last),
                             frequencies[-1])
            raise ModelError(f"transfer N = {n}: lock dropped at {frequency / 1e6:.2f} MHz "
                             f"(cycle {result.dropped}, modulation {'+' if sign > 0 else '-'}"
                             f"{MODULATION_PS:g} ps), the run stopped there")

    gains = [(at, value >> 9) for at, value in results[1].read_values(GAINS)]
    if not gains:
        raise ModelError(f"transfer N = {n}: no gain read")
    transfer, errors = [], []
    for frequency, start, stop in windows:
        timing, drive = [], []
        for sign in (1, -1):
            result = results[sign]
            cycles = result.traced("cycle").astype(int)
            rows = (cycles >= start) & (cycles < stop)
            if np.count_nonzero(rows) != stop - start:
                raise ModelError(f"transfer N = {n}: {np.count_nonzero(rows)} cycles traced at "
                                 f"{frequency / 1e6:.2f} MHz, {stop - start} expected")
            if np.any(result.traced("locked")[rows] == 0):
                raise ModelError(f"transfer N = {n}: lock dropped at {frequency / 1e6:.2f} MHz")
            timing.append(output_timing_ps(result.traced("out_phase")[rows], n))
            drive.append(result.traced("modulation_ps")[rows])
        value, error = lock_in(timing[0] - timing[1], drive[0] - drive[1], frequency, blocks)
        transfer.append(value)
        errors.append(error)
        progress(f"  N = {n}, {frequency / 1e6:5.2f} MHz: |H| = {abs(value):.3f} "
                 f"({20 * math.log10(abs(value)):+.2f} dB) +- {error:.3f}, "
                 f"angle {math.degrees(np.angle(value)):+.1f} deg")
    transfer = np.array(transfer)
    band = bandwidth(frequencies, transfer)
    margin, crossover = phase_margin(frequencies, transfer)
    failures = sum(result.failures for result in results.values())
    seconds = max(result.seconds for result in results.values())
    trajectory = " ".join(str(value) for _, value in gains[::max(1, len(gains) // 16)])
    progress(f"transfer N = {n}: bandwidth {band / 1e6:.2f} MHz, phase margin {margin:.1f} deg "
             f"at {crossover / 1e6:.2f} MHz, lock gain index {gains[-1][1]} (trajectory "
             f"{trajectory}), {failures} assertion failures, {seconds:.1f} s")
    for result in results.values():
        for line in result.assertions[:5]:
            progress(f"  {line}")
    return {"n": n, "frequencies": list(frequencies), "transfer": transfer, "errors": errors,
            "bandwidth_hz": band, "phase_margin_deg": margin, "crossover_hz": crossover,
            "lock_index": gains[-1][1], "gains": gains, "assertions": failures,
            "lock_drops": drops, "seconds": seconds}


# (c) Limit cycle in lock

def limit_cycle(params: dict, work: Path, n: int = 16, seed: int = 1, settle: int = SETTLE_CYCLES,
                cycles: int = 65536) -> dict:
    """Phase error and fine code in lock, after the gain calibration has settled and with
    it frozen, one value a reference cycle."""
    script, cycle = _lock_script(n, settle)
    script.add(cycle, "write", CONTROL, control_word(gain_cal=False))
    script.add(cycle + TRANSFER_SETTLE, "log", 1)
    stop = cycle + TRANSFER_SETTLE + cycles
    script.add(stop, "log", 0)
    script.add(stop + 1, "end")
    progress(f"limit cycle N = {n}: {settle} cycles of gain calibration, then {cycles} logged")
    result = run(f"limit_cycle_n{n}", params, script, work, seed)
    rows = result.column("cycle") >= cycle + TRANSFER_SETTLE
    if np.count_nonzero(rows) != cycles or np.any(result.column("locked")[rows] == 0):
        raise ModelError(f"limit cycle N = {n}: lock not held over the logged cycles")
    timing = output_timing_ps(result.column("out_phase")[rows], n)
    error_steps = _continuous_error(result, rows)
    progress(f"limit cycle N = {n}: output timing {np.std(timing):.2f} ps rms, e in "
             f"{int(result.column('e')[rows].min())} to {int(result.column('e')[rows].max())}, "
             f"{result.seconds:.1f} s")
    return {"n": n, "cycle_s": REF_PERIOD, "error_steps": error_steps,
            "e_half_steps": result.column("e")[rows].astype(int),
            "fine": result.column("fine")[rows].astype(int), "output_timing_ps": timing,
            "step_ps": 1e12 * REF_PERIOD / (8 * n), "assertions": result.failures,
            "seconds": result.seconds}


def _continuous_error(result: Result, rows) -> np.ndarray:
    """R - P at the output edges in TDC steps, continuous: R from the logic's P and e, P from
    the counted PG phase at the reference edge."""
    word = result.column("P")[rows]
    half_steps = result.column("e")[rows]
    reference = word + (half_steps - 1) / 2
    error = reference - result.column("P_model")[rows]
    return error - 512 * np.round(error / 512)


# (d) Phase step from PHASE

def phase_step(params: dict, work: Path, n: int, band: int, fine: int, trim: int, gain_index: int,
               preset_phase: int, initial_error: float, cycles: int = 120, seed: int = 1) -> dict:
    """Start in PHASE from preset codes with R offset, the PG placed so that the first
    continuous error is initial_error TDC steps, and return that error at every cycle."""
    for name, value, high in (("band", band, 31), ("fine", fine, 255), ("trim", trim, 31),
                              ("gain_index", gain_index, 15), ("preset_phase", preset_phase, 511)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= high:
            raise ModelError(f"phase step: {name} = {value!r} outside 0 to {high}")
    script = Script()
    script.add(START_CYCLE, "write", N_REGISTER, n)
    script.add(START_CYCLE + 1, "write", PRESET_CODES, band | fine << 5)
    script.add(START_CYCLE + 2, "write", PRESET_TRIM, trim | gain_index << 5)
    script.add(START_CYCLE + 3, "write", PRESET_PHASE, preset_phase)
    script.add(START_CYCLE + 4, "write", CONTROL, control_word(enable=False, preset=True))
    # Let the PG settle on the DCO at the preset codes, then start
    start = START_CYCLE + 200
    script.add(start, "write", CONTROL, control_word(preset=True))
    # R is preset on the first tracking cycle to the 3/4 boundary plus the offset, so the
    # PG's position in its period sets the first error
    target = ((preset_phase + 3 - initial_error) / 8) % 1
    script.add(start, "align", target)
    script.add(start, "log", 1)
    script.add(start + cycles + 4, "end")
    progress(f"phase step N = {n}: band {band} fine {fine} trim {trim} gain {gain_index}, R offset "
             f"{preset_phase}, first error {initial_error:.3f} steps, {cycles} cycles")
    result = run(f"phase_step_n{n}", params, script, work, seed)
    states = result.column("state")
    rows = np.flatnonzero(states >= 5)
    if rows.size == 0:
        raise ModelError("phase step: the logic never tracked")
    # The first tracking cycle's error is formed from the sample before R was preset
    first = rows[0] + 1
    chosen = np.zeros(states.size, dtype=bool)
    chosen[first:first + cycles] = True
    if np.count_nonzero(chosen) != cycles:
        raise ModelError(f"phase step: {np.count_nonzero(chosen)} tracking cycles, {cycles} wanted")
    error = _continuous_error(result, chosen)
    locked = np.flatnonzero(result.column("locked")[chosen] > 0)
    lock_text = f"locked at cycle {locked[0]}" if locked.size else "not locked"
    progress(f"phase step N = {n}: first error {error[0]:.3f} steps, peak {np.max(np.abs(error)):.2f}, "
             f"last {error[-1]:.3f}, {lock_text}, {result.seconds:.1f} s")
    return {"n": n, "time_s": np.arange(cycles) * REF_PERIOD, "error_steps": error,
            "e_half_steps": result.column("e")[chosen].astype(int),
            "locked": result.column("locked")[chosen].astype(int), "assertions": result.failures,
            "seconds": result.seconds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path)
    parser.add_argument("--work", type=Path, default=BUILD / "runs")
    parser.add_argument("--run", choices=("build", "cold", "transfer", "limit", "step"),
                        default="cold")
    parser.add_argument("--n", type=int, nargs="*", default=list(N_VALUES))
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", choices=("both", "white", "accumulating"), default="both",
                        help="keep only this kind of noise")
    parser.add_argument("--noise-scale", type=float, default=1.0)
    arguments = parser.parse_args()
    start = time.monotonic()
    if arguments.run == "build":
        build()
        return
    params = load_params(arguments.params)
    if arguments.noise != "both" or arguments.noise_scale != 1.0:
        params = scale_noise(params, arguments.noise, arguments.noise_scale)
        progress(f"noise: {arguments.noise}, scaled by {arguments.noise_scale:g}")
    if arguments.run == "cold":
        rows = cold_start(params, arguments.work, arguments.n, arguments.seed)
        print(f"lock_time_us = {worst_lock_time(rows):.6g}")
    elif arguments.run == "transfer":
        # Go on past an N whose lock drops, and give no worst figure then
        results, dropped = [], []
        for n in arguments.n:
            try:
                results.append(jitter_transfer(params, n, arguments.work, arguments.seed,
                                               arguments.settle))
            except ModelError as error:
                if "lock dropped" not in str(error):
                    raise
                progress(str(error))
                dropped.append(n)
        if dropped:
            progress(f"lock dropped at N = {', '.join(map(str, dropped))}, so no worst bandwidth "
                     f"or phase margin is given")
            return 1
        bands = [result["bandwidth_hz"] / 1e6 for result in results]
        progress(f"bandwidth {min(bands):.2f} to {max(bands):.2f} MHz over N = "
                 f"{', '.join(str(n) for n in arguments.n)}")
        print(f"bandwidth_mhz = {worst_bandwidth([r['bandwidth_hz'] for r in results]) / 1e6:.6g}")
        print(f"phase_margin_deg = {worst_margin([r['phase_margin_deg'] for r in results]):.6g}")
    elif arguments.run == "limit":
        limit_cycle(params, arguments.work, arguments.n[-1], arguments.seed, arguments.settle)
    else:
        # Start from the codes that a cold start at N finds
        row = cold_start(params, arguments.work, arguments.n[-1:], arguments.seed)[0]
        phase_step(params, arguments.work, row["n"], row["band"], row["fine"], row["trim"],
                   row["gain_index"], PRESET_OFFSET, PRESET_OFFSET + 0.3, seed=arguments.seed)
    progress(f"{time.monotonic() - start:.0f} s in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"# model run failed: {error}", flush=True)
        sys.exit(1)
