#!/usr/bin/env python3
"""Datasheet margin table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
BEGIN = "<!-- margin table: begin -->"
END = "<!-- margin table: end -->"
PARAMETERS_BEGIN = "<!-- parameter table: begin -->"
PARAMETERS_END = "<!-- parameter table: end -->"


def rows(config: Path) -> list:
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in ([data["include"]] if isinstance(data.get("include"), str)
                    else data.get("include", [])):
        found += rows(ROOT / include)
    return found + data.get("spec", [])


def values(folder: Path, specs: list) -> dict:
    """Worst figure of each row by (row, corner), as each bench printed it in the run.

    The run's spec/values.csv leaves out a row where one corner gave no figure, so the
    figures are read from every bench's command.log instead.
    """
    if not (folder / "spec").is_dir():
        sys.exit(f"margins: no signoff run at {folder}")
    found = {}
    for spec in specs:
        bench, name = spec["figure"].split(".", 1)
        for corner in CORNERS:
            log = folder / "spec" / bench / corner / "command.log"
            if not log.is_file():
                continue
            printed = [float(value) for value in re.findall(
                rf"^{re.escape(name)} = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)]
            if printed:
                found[(spec["name"], corner)] = min(printed, key=lambda value: margin(spec, value))
    return found


def margin(spec: dict, value: float) -> float:
    """Distance to the nearer limit, positive when met, in the row's unit."""
    sides = []
    if "max" in spec:
        sides.append(spec["max"] - value)
    if "min" in spec:
        sides.append(value - spec["min"])
    return min(sides)


def limit_text(spec: dict) -> str:
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"≤ {spec['max']:g}" if "max" in spec else f"≥ {spec['min']:g}"


def number(value) -> str:
    if value is None:
        return "no figure"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table(specs: list, runs: list) -> str:
    """Markdown table: each row's worst figure at each corner and its least margin, per run."""
    head = ["row", "limit", "unit"]
    for label, _ in runs:
        head += [f"{corner} {label}" for corner in CORNERS] + [f"margin {label}"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]

    for spec in specs:
        if spec.get("stretch"):
            continue
        corners = spec.get("corners", CORNERS)
        cells = [spec["name"], limit_text(spec), spec.get("unit", "")]
        for _, figures in runs:
            found = []
            for corner in CORNERS:
                value = figures.get((spec["name"], corner)) if corner in corners else None
                if corner not in corners:
                    cells.append("(not judged)")
                    continue
                cells.append(number(value))
                found.append(value)
            measured = [margin(spec, value) for value in found if value is not None]
            if not measured:
                cells.append("no figure")
            elif None in found:
                cells.append(f"{number(min(measured))} (corners with a figure)")
            else:
                cells.append(number(min(measured)))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def parameters(specs: list, figures: dict) -> str:
    """Markdown table: each row's least, typical (tt) and largest figure over its corners."""
    lines = ["| parameter | min | typ | max | unit | limit | bench |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        if spec.get("stretch"):
            continue
        corners = spec.get("corners", CORNERS)
        found = [figures.get((spec["name"], corner)) for corner in corners]
        measured = [value for value in found if value is not None]
        typical = figures.get((spec["name"], "tt")) if "tt" in corners else None
        if not measured:
            low = high = "no figure"
        else:
            low, high = number(min(measured)), number(max(measured))
            if len(measured) < len(found):
                missing = ", ".join(corner for corner, value in zip(corners, found) if value is None)
                high += f" (no figure at {missing})"
        cells = [spec["name"], low, number(typical), high, spec.get("unit", ""),
                 limit_text(spec), spec["figure"].split(".")[0]]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_between(text: str, begin: str, end: str, body: str, where: Path) -> str:
    if begin not in text or end not in text:
        sys.exit(f"margins: {where} has no {begin} and {end} markers")
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: body, text, flags=re.S)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/cicla.toml")
    parser.add_argument("--run", action="append", nargs=3, metavar=("LABEL", "FOLDER", "NAME"),
                        required=True,
                        help="a signoff run folder (build/signoff/NAME), its column label and "
                             "the words that name the run")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args()

    # Read every run's figures
    specs = [spec for spec in rows(args.config) if not spec.get("stretch")]
    runs, sources = [], []
    for label, folder, name in args.run:
        runs.append((label, values(Path(folder), specs)))
        sources.append(f"- {label}: {name}")
        print(f"margins: {label} from {folder}")

    # Replace both tables between the datasheet's markers
    text = args.datasheet.read_text()
    generated = "<!-- generated by benches/margins.py; do not edit -->"
    body = f"{BEGIN}\n{generated}\n\n" + "\n".join(sources) + "\n\n" + table(specs, runs) + END
    text = replace_between(text, BEGIN, END, body, args.datasheet)
    body = (f"{PARAMETERS_BEGIN}\n{generated}\n\n{sources[0]}\n\n"
            + parameters(specs, runs[0][1]) + PARAMETERS_END)
    text = replace_between(text, PARAMETERS_BEGIN, PARAMETERS_END, body, args.datasheet)
    args.datasheet.write_text(text)
    print(f"margins: wrote {args.datasheet}")


if __name__ == "__main__":
    main()
