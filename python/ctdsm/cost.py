"""Run times of a sign-off run, read from its run folders."""

import argparse
import json
import re
from pathlib import Path

from .measure import RecordError

# checks of a drawn configuration that run one tool each, timed by signoff itself
TOOL_CHECKS = ("drc", "lvs", "pex")
CORNER_ORDER = ("tt", "slow", "fast")


def folder_seconds(folder):
    """Wall time of a run folder, from its first written file to its last."""
    folder = Path(folder)
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RecordError(f"{folder} holds {len(times)} files, too few to time a run")
    return max(times) - min(times)


def printed_cpu(folder):
    """The bench_cpu_s figure that a command bench printed, or None for a deck."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"(?m)^bench_cpu_s\s*=\s*(\S+)\s*$", log.read_text())
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise RecordError(f"{log} prints bench_cpu_s = {found[-1]}, which is not a number") from None
    if value <= 0:
        raise RecordError(f"{log} prints bench_cpu_s = {value}")
    return value


def run_seconds(folder):
    """(wall, core) seconds of one run: a command bench's own CPU figure where it prints one."""
    wall = folder_seconds(folder)
    cpu = printed_cpu(folder)
    return wall, wall if cpu is None else cpu


def corner_of(point):
    """The corner, and whether it is a mismatch sample, from a run folder's name such as tt_temp_27_sample_3."""
    sample = re.search(r"_sample_\d+$", point) is not None
    return point.split("_")[0], sample


def corner_rank(point):
    corner = corner_of(point)[0]
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


def bench_runs(spec):
    """{bench: [(corner, sample, wall, core)]} from a spec folder of a sign-off run."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RecordError(f"{spec} is missing")
    runs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = [path for path in bench.iterdir() if path.is_dir()]
        for point in sorted(points, key=lambda path: (corner_rank(path.name), path.name)):
            corner, sample = corner_of(point.name)
            runs.setdefault(bench.name, []).append((corner, sample, *run_seconds(point)))
    if not runs:
        raise RecordError(f"{spec} holds no run folders")
    return runs


def tool_seconds(report):
    """Seconds of each drawn check that a report.json lists."""
    report = Path(report)
    if not report.is_file():
        raise RecordError(f"{report} is missing")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError, TypeError):
        raise RecordError(f"{report} is not a sign-off report") from None
    return {name: float(checks[name]["seconds"]) for name in TOOL_CHECKS if name in checks}


def fault_seconds(faults):
    """{fault: core seconds} of each planted fault (its rerun rows and its build), and of each clean rerun."""
    faults = Path(faults)
    found = {}
    if not faults.is_dir():
        return found
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        core = sum(run[3] for runs in bench_runs(spec).values() for run in runs) if spec.is_dir() else 0.0
        build = fault / "build.log"
        if build.is_file() and (fault / "patch.log").is_file():
            core += build.stat().st_mtime - (fault / "patch.log").stat().st_mtime
        report = fault / "run" / "report.json"
        if report.is_file():
            core += sum(tool_seconds(report).values())
        found[fault.name] = core
    return found


def summary(out):
    """Rows of the cost table of one configuration's output folder, and its sum in core-minutes."""
    out = Path(out)
    rows, total = [], 0.0
    for bench, runs in bench_runs(out / "spec").items():
        corners = [run for run in runs if not run[1]]
        samples = [run for run in runs if run[1]]
        core = sum(run[3] for run in runs)
        total += core
        each = ", ".join(f"{corner} {run_core / 60:.1f}" for corner, _, _, run_core in corners)
        if samples:
            each += f"; {len(samples)} samples, {max(run[3] for run in samples) / 60:.1f} at most"
        rows.append((bench, each, core / 60))
    for name, seconds in tool_seconds(out / "report.json").items():
        total += seconds
        rows.append((name, "", seconds / 60))
    for name, seconds in fault_seconds(out / "faults").items():
        total += seconds
        rows.append((f"fault {name}", "", seconds / 60))
    return rows, total / 60


def table(outs):
    """A markdown table of every configuration's items, minutes each and in all."""
    lines = ["| Configuration | Item | Core-minutes a run | Core-minutes |", "|---|---|---|---|"]
    whole = 0.0
    for out in outs:
        rows, total = summary(out)
        whole += total
        lines += [f"| {Path(out).name} | {name} | {each} | {core:.1f} |" for name, each, core in rows]
    lines.append(f"| | **Sum of run times** | | **{whole:.1f}** |")
    return "\n".join(lines), whole


def main():
    parser = argparse.ArgumentParser(description="Core-minutes of the sign-off runs, from their run folders")
    parser.add_argument("outs", nargs="+", help="output folders of signoff run, such as build/signoff/ctdsm")
    parser.add_argument("--wall", type=float, help="wall seconds of the whole run, printed beside the sum")
    args = parser.parse_args()
    text, whole = table(args.outs)
    print(text)
    if args.wall is not None:
        print(f"\nWall time {args.wall / 60:.1f} min; sum of run times {whole:.1f} core-minutes")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"cost: {error}") from None
