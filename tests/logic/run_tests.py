#!/usr/bin/env python3
"""Control logic checks: lint, synthesis, unit testbenches, co-simulation"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
WORK = ROOT / "build" / "logic"
RTL = [ROOT / line.strip() for line in (ROOT / "rtl" / "cicla_ctrl.f").read_text().splitlines()
       if line.strip()]
WRAPPER = ROOT / "benches" / "cosim" / "cicla_cosim.sv"

# Testbenches and the simulators that run them. Verilator is two-state, so the
# reset test runs in Icarus alone. The noisy loop runs 250000 cycles, a second in
# Verilator and a minute in Icarus, so it runs in Verilator alone.
BENCHES = [
    ("tb_registers", ("icarus", "verilator")),
    ("tb_window", ("icarus", "verilator")),
    ("tb_phase_error", ("icarus", "verilator")),
    ("tb_phase_word", ("icarus", "verilator")),
    ("tb_filter", ("icarus", "verilator")),
    ("tb_lock", ("icarus", "verilator")),
    ("tb_loop", ("icarus", "verilator")),
    ("tb_calibration", ("icarus", "verilator")),
    ("tb_start", ("icarus", "verilator")),
    ("tb_gain_loop", ("verilator",)),
    ("tb_reset", ("icarus",)),
]

BAD_LINE = re.compile(r"^(ERROR|FATAL|FAIL|%Error|%Warning)|Assertion failed", re.MULTILINE)

results = []


def record(name, passed, note=""):
    results.append((name, passed, note))
    print(f"{'PASS' if passed else 'FAIL'} {name}{': ' + note if note else ''}", flush=True)


def run(command, log, cwd=ROOT):
    """Run a command, keep its output in a log file and return (code, text)."""
    done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    return done.returncode, done.stdout


def lint():
    print("# Verilator lint, -Wall", flush=True)
    code, text = run(["verilator", "--lint-only", "-Wall", *RTL, "--top-module", "cicla_ctrl"],
                     WORK / "lint.log")
    record("lint cicla_ctrl", code == 0 and "%Warning" not in text and "%Error" not in text,
           f"see {WORK / 'lint.log'}" if code else "")
    code, text = run(["verilator", "--lint-only", "-Wall", "--timescale", "1ps/1ps", *RTL, WRAPPER,
                      "--top-module", "cicla_cosim"], WORK / "lint_cosim.log")
    record("lint cicla_cosim", code == 0 and "%Warning" not in text and "%Error" not in text,
           f"see {WORK / 'lint_cosim.log'}" if code else "")


def synthesis():
    print("# Yosys read_slang and synth, no latch and no warning", flush=True)
    script = (f"read_slang {' '.join(str(path) for path in RTL)} --top cicla_ctrl; "
              "synth -top cicla_ctrl; stat; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*")
    code, text = run(["yosys", "-p", script], WORK / "synth.log")
    statistics = text.rsplit("Printing statistics", 1)[-1]
    flops = sum(int(count) for count in
                re.findall(r"^\s+(\d+)\s+\$_S?DFF\w*_\s*$", statistics, re.MULTILINE))
    # A latch fails the select; yosys-slang can also turn a missing assignment
    # in always_comb into a logic loop, which only a warning shows
    warnings = re.findall(r"^Warning: .*$", text, re.MULTILINE)
    clean_read = "Build succeeded: 0 errors, 0 warnings" in text
    if code != 0:
        note = f"yosys exited with {code}, see {WORK / 'synth.log'}"
    else:
        note = f"{flops} flops, {len(warnings)} warnings" + ("" if clean_read else ", slang warned")
    record("synth cicla_ctrl", code == 0 and flops > 0 and not warnings and clean_read, note)


def simulate(bench, simulator):
    """Build and run one testbench and return its output."""
    source = HERE / f"{bench}.sv"
    folder = WORK / f"{bench}_{simulator}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if simulator == "icarus":
        code, text = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench,
                          "-o", folder / "sim.vvp", *RTL, source], folder / "build.log")
        if code == 0:
            code, text = run(["vvp", "-n", folder / "sim.vvp"], folder / "run.log")
    else:
        code, text = run(["verilator", "--binary", "--timing", "--timescale", "1ps/1ps",
                          "--build-jobs", "2", "--Mdir", folder / "obj", "--top-module", bench,
                          "-o", "sim", *RTL, source], folder / "build.log")
        if code == 0:
            code, text = run([folder / "obj" / "sim"], folder / "run.log")
    bad = BAD_LINE.findall(text)
    passed = code == 0 and not bad and f"PASS {bench}" in text
    note = "" if passed else f"exit {code}, {len(bad)} failure lines, see {folder}"
    record(f"{bench} in {simulator}", passed, note)
    return text


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    lint()
    synthesis()

    outputs = {}
    for bench, simulators in BENCHES:
        for simulator in simulators:
            print(f"# {bench} in {simulator}", flush=True)
            outputs[bench, simulator] = simulate(bench, simulator)

    # Compare the phase word dumps with the measurement library
    for simulator in ("icarus", "verilator"):
        dump = WORK / f"tb_phase_word_{simulator}" / "run.log"
        print(f"# phase word dump of {simulator} against measure.phase_word", flush=True)
        code, _ = run([sys.executable, HERE / "compare_phase_word.py", dump],
                      WORK / f"compare_phase_word_{simulator}.log")
        record(f"phase word against measure.phase_word ({simulator})", code == 0,
               "" if code == 0 else f"see {WORK / f'compare_phase_word_{simulator}.log'}")

    # Check the loop response of the gain table that the RTL holds
    print("# loop response of the gain table", flush=True)
    code, report = run([sys.executable, HERE / "loop_response.py",
                        WORK / "tb_filter_icarus" / "run.log"], WORK / "loop_response.log")
    print(report, end="")
    record("loop response of the gain table", code == 0)

    # Read the reset figure
    text = outputs.get(("tb_reset", "icarus")) or ""
    match = re.search(r"^reset_unknown_bits = (\d+)$", text, re.MULTILINE)
    if match:
        print(f"reset_unknown_bits = {match.group(1)}")
    record("reset_unknown_bits read and zero", bool(match) and int(match.group(1)) == 0)

    # Load the co-simulation library in ngspice
    print("# d_cosim smoke test", flush=True)
    code, text = run([sys.executable, HERE / "cosim_smoke.py"], WORK / "cosim_smoke.log")
    print(text, end="")
    record("d_cosim smoke test", code == 0)

    failed = [name for name, passed, _ in results if not passed]
    print(f"# {len(results)} checks, {len(failed)} failed, {time.monotonic() - start:.0f} s")
    for name in failed:
        print(f"# failed: {name}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
