"""Table of the crossings runs for doc/crossings.md."""

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def rows(run):
    """(row, value, unit, limit, status) for each row that signoff judged in one run folder."""
    values = run / "spec" / "values.csv"
    table = run / "spec" / "table.md"
    if not values.is_file() or not table.is_file():
        return []
    with values.open() as handle:
        found = list(csv.DictReader(handle))
    lines = [line for line in table.read_text().splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    judged = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(judged) != len(found):
        raise SystemExit(f"crossings: {table} and {values} list different rows")
    return [(row["row"], row["value"], row["unit"], cells[1], cells[-1]) for row, cells in zip(found, judged)]


def figures(run):
    """Every figure that the bench printed as 'name = number', in the order printed."""
    printed = {}
    for log in sorted(run.glob("spec/*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                printed[match[1]] = match[2]
    return printed


def table(folder, command):
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise SystemExit(f"crossings: {folder} holds no runs")
    judged, printed, missing = [], [], []
    for run in runs:
        bench, corner = run.name.split("-", 1)
        found = rows(run)
        for row, value, unit, limit, status in found:
            judged.append(f"| {corner} | {bench} | {row} | {float(value):.4g} {unit} | {limit} | {status} |")
        if not found:
            numbers = figures(run)
            if numbers:
                text = ", ".join(f"{name} {float(value):.4g}" for name, value in numbers.items())
                printed.append(f"| {corner} | {bench} | {text} |")
            else:
                missing.append(f"| {corner} | {bench} | no figure; see build/crossings/{run.name}.log |")
    lines = ["# Crossings", "",
             "Each block's shortest bench, run once outside CI at the crossings of the specification's ranges,",
             "which are the corners of `signoff/crossings/ctdsm.toml`.",
             f"This file was written by `{command}` from the runs in `{folder}`; the limits and the status are",
             "the sign-off command's own.", "",
             "| Crossing | Bench | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"] + judged
    if printed:
        lines += ["", "Benches that bear no row print their figures only:", "",
                  "| Crossing | Bench | Figures |", "|---|---|---|"] + printed
    if missing:
        lines += ["", "Runs that gave no figure:", "", "| Crossing | Bench | Result |", "|---|---|---|"] + missing
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table from signoff sim run folders.")
    parser.add_argument("folder")
    parser.add_argument("output")
    args = parser.parse_args()
    text = table(args.folder, "make crossings")
    Path(args.output).write_text(text)
    print(f"crossings: wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
