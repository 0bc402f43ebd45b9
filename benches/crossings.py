#!/usr/bin/env python3
"""Table of the block benches at the crossings of the specification's ranges.

Reads the run folders that make crossings leaves in build/crossings/BENCH/CORNER and
writes build/crossings/table.md. A run with no log, an ngspice error or no figure shows as
failed, and a row that signoff reported unmet is listed under the table.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def corners(config):
    return [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def rows(table):
    """Status of each specification row from the table.md that signoff sim leaves."""
    found = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            found.append((cells[0], cells[2], cells[3], cells[7]))
    return found


def run(folder):
    """Figures, failure reason and row statuses of one bench at one crossing."""
    if not folder.is_dir():
        return {}, "not run", []
    code = (folder / "sim.rc").read_text().strip() if (folder / "sim.rc").exists() else "?"
    runs = folder / "sim" / "spec"
    logs = sorted(runs.glob("*/**/run.log")) + sorted(runs.glob("*/**/command.log"))
    found = {}
    errors = []
    for log in logs:
        for name, value in figures(log).items():
            found.setdefault(name, []).append(value)
        errors += [line.strip() for line in log.read_text(errors="replace").splitlines()
                   if line.strip().lower().startswith("error")]
    status = []
    if (runs / "table.md").exists():
        status = rows(runs / "table.md")
    if not logs:
        failure = "no run log"
    elif errors:
        failure = errors[0]
    elif not found:
        failure = "no figure"
    elif code != "0":
        failure = f"signoff sim exit {code}"
    else:
        failure = ""
    return found, failure, status


def main():
    config = ROOT / "benches" / "crossings.toml"
    out = ROOT / "build" / "crossings"
    names = corners(config)
    benches = sys.argv[1:] or sorted(path.name for path in out.iterdir() if path.is_dir())

    lines = ["| Bench | Figure | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    notes = []
    for bench in benches:
        results = {name: run(out / bench / name) for name in names}
        keys = []
        for found, _, _ in results.values():
            keys += [key for key in found if key not in keys]
        for key in keys:
            # a bench with its own temperatures runs more than once at a crossing, so every value is shown
            cells = [" / ".join(f"{value:.4g}" for value in results[name][0][key]) if key in results[name][0] else "-"
                     for name in names]
            lines.append(f"| {bench} | {key} | " + " | ".join(cells) + " |")
        states = ["not run" if results[name][1] == "not run" else "failed" if results[name][1] else "ok"
                  for name in names]
        lines.append(f"| {bench} | run | " + " | ".join(states) + " |")
        notes += [f"{bench} at {name}: {results[name][1]}" for name in names
                  if results[name][1] and results[name][1] != "not run"]
        for name in names:
            for row, worst, unit, state in results[name][2]:
                if not state.startswith("met"):
                    notes.append(f"{bench} at {name}: row '{row}' {state}, worst {worst} {unit}")

    text = "\n".join(lines) + "\n"
    if notes:
        text += "\n" + "\n".join(f"- {note}" for note in notes) + "\n"
    (out / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
