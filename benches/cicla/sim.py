"""ngspice runs for the CICLA benches"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Log lines that void a run even when ngspice exits with 0
FATAL = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"simulation interrupted",
        r"singular matrix",
        r"no such vector",
        r"cannot open",
        r"could not find",
        r"unknown subckt",
        r"unable to find definition",
        r"doAnalyses",
        r"gmin stepping failed",
        r"source stepping failed",
        r"fatal",
    )
]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimError(RuntimeError):
    """A simulation that failed or left a figure out"""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    header: Path
    netlist: Path
    run_dir: Path
    seed: str


def corner() -> Corner:
    """Read the corner that signoff set up for this run."""
    need = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SimError("not run by signoff: " + ", ".join(missing) + " unset")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        res_scale=float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
        cap_scale=float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        run_dir=Path(os.environ["SIGNOFF_DIR"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def prepare(work: Path, where: Corner, params: dict, parents=(), netlist: Path = None) -> Path:
    """Fill a run folder with the four files that every deck includes.

    header.spice   models, temperature and corner parameters from signoff
    cells.spice    the leaf blocks and kit cells (or a rewritten copy, for mismatch)
    parents.spice  the levels above the leaves, from circuits/
    params.spice   the run's own .param lines, wire_scale among them
    """
    work.mkdir(parents=True, exist_ok=True)
    _copy(where.header, work / "header.spice")
    _copy(netlist or where.netlist, work / "cells.spice")
    lines = [f".include {ROOT / 'circuits' / name}" for name in parents]
    (work / "parents.spice").write_text("\n".join(lines) + "\n")
    body = [f".param {key}={value}" for key, value in params.items()]
    (work / "params.spice").write_text("\n".join(body) + "\n")
    return work


def _copy(source: Path, target: Path):
    if source.resolve() != target.resolve():
        shutil.copyfile(source, target)


def run(deck: Path, work: Path, name: str = None, may_fail=()) -> dict:
    """Run one deck in batch mode in its folder and return its printed figures.

    The deck is copied into the folder, so its includes resolve there.  The run
    fails on a non-zero exit, on any fatal line of the log, and on a failed
    measure that is not listed in may_fail.
    """
    deck = Path(deck)
    name = name or deck.stem
    target = work / f"{name}.sp"
    _copy(deck, target)
    log = work / f"{name}.log"
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        raise SimError("SPICE_USERINIT_DIR is unset: run the bench through signoff")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, target.name],
                          cwd=work, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += done.stdout or ""
    if done.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    check_log(text, name, may_fail)
    return figures(text)


def check_log(text: str, name: str, may_fail=()):
    """Raise on a fatal line or an unlisted failed measure."""
    for line in text.splitlines():
        for pattern in FATAL:
            if pattern.search(line):
                raise SimError(f"{name}: {line.strip()}")
        if "failed!" in line:
            measure = line.split()[2] if len(line.split()) > 2 else line
            if not any(measure == allowed for allowed in may_fail):
                raise SimError(f"{name}: {line.strip()}")


def figures(text: str) -> dict:
    """Parse 'name = number' lines; a later line overrides an earlier one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def emit(name: str, value: float, note: str = ""):
    """Print a figure for signoff, with an optional note on the line before."""
    if note:
        print(f"# {note}")
    print(f"{name} = {value:.6g}", flush=True)


def mismatch(source: Path, target: Path, cells, sigma: float, seed: int) -> dict:
    """Copy a netlist, giving each device of the named subcircuits a threshold offset.

    Every device line (N...) between '.subckt CELL' and '.ends' for CELL in cells
    gets delvtrand drawn from a normal distribution of sigma volts, from a
    generator seeded by seed.  Returns the offsets by 'cell/device' in volts.
    Raises SimError when a cell is missing, holds no device, or already has an
    offset.
    """
    import random
    draw = random.Random(seed)
    wanted = set(cells)
    found = {}
    offsets = {}
    current = None
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1] if words[1] in wanted else None
            if current:
                found[current] = 0
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise SimError(f"{current}/{words[0]} already has delvtrand")
            value = draw.gauss(0.0, sigma)
            offsets[f"{current}/{words[0]}"] = value
            found[current] += 1
            body, mark, note = line.partition("$")
            line = f"{body.rstrip()} delvtrand={value:.6e} {mark}{note}".rstrip()
        lines.append(line)
    for cell in cells:
        if not found.get(cell):
            raise SimError(f"mismatch: no devices of {cell} in {source}")
    Path(target).write_text("\n".join(lines) + "\n")
    return offsets


# A singular matrix at a BSIM-CMG internal node can stop the first Newton steps of the
# operating point, or one of its stepping methods; ngspice then finds the point by the
# next method and prints the initial transient solution.
OP_WARNING = re.compile(r"^\s*warning:\s*(singular matrix|dynamic gmin stepping failed|"
                        r"true gmin stepping failed|source stepping failed)", re.IGNORECASE)
OP_DONE = re.compile(r"^\s*initial transient solution", re.IGNORECASE)


def run_past_op_warnings(deck: Path, work: Path, name: str = None, may_fail=()) -> dict:
    """run(), except that the operating point's warnings (a singular matrix, a failed
    stepping method) are dropped once the log shows the initial transient solution that
    ngspice found after them. Every other check stays."""
    deck = Path(deck)
    name = name or deck.stem
    target = work / f"{name}.sp"
    _copy(deck, target)
    log = work / f"{name}.log"
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise SimError("SPICE_USERINIT_DIR is unset: run the bench through signoff")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, target.name],
                          cwd=work, env=dict(os.environ), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += done.stdout or ""
    if done.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    lines = text.splitlines()
    solved = next((index for index, line in enumerate(lines) if OP_DONE.match(line)), None)
    if solved is not None:
        lines = [line for index, line in enumerate(lines)
                 if index > solved or not OP_WARNING.match(line)]
    text = "\n".join(lines)
    check_log(text, name, may_fail)
    return figures(text)


def cpu_minutes() -> float:
    """CPU time of this process and of every child it has waited for, in minutes.

    ngspice and Verilator runs started through subprocess count once they have been
    waited for, and so do the workers of a pool once it has been joined.
    """
    import resource
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60.0


def report_cpu_at_exit(bench: str):
    """Print the bench's CPU time, children included, when the script ends, even on failure."""
    import atexit

    def report():
        minutes = cpu_minutes()
        print(f"# {bench}: {minutes:.2f} CPU minutes, ngspice and Verilator runs included", flush=True)
        print(f"cpu_minutes = {minutes:.4g}", flush=True)

    atexit.register(report)
