#!/usr/bin/env python3
"""Trim search logic bench"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import kit, pulse  # noqa: E402
from ctdsm.measure import RecordError  # noqa: E402

RTL = ROOT / "rtl" / "trim_sar.sv"
SEARCH_BENCH = ROOT / "tb" / "trim_sar_tb.sv"
RESET_BENCH = ROOT / "tb" / "trim_sar_reset_tb.sv"
LAST_CODE = 2 ** pulse.BITS - 1
TIMEOUT = 600


def width_line(first, last, half):
    """Slope (s per code), offset (s) and half step (s) of the width from codes 0 and 31 and code 0 with trim_half."""
    for name, width in (("code 0", first), (f"code {LAST_CODE}", last), ("code 0 with trim_half", half)):
        if width is None or not width > 0:
            raise RecordError(f"the width at {name} is missing or not positive ({width})")
    slope = (last - first) / LAST_CODE
    if slope <= 0:
        raise RecordError(f"the width falls from {first * 1e9:.3f} ns at code 0 to {last * 1e9:.3f} ns at code "
                          f"{LAST_CODE}, so the search rule does not hold")
    return slope, first, half - first


def read_count(output, name):
    """The one integer printed as 'name = N' in a testbench's output."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise RecordError(f"the testbench printed '{name} = ' {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]):
        raise RecordError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def simulate(sources, folder, name, plusargs=()):
    """Compile the sources with Icarus in folder and run them; returns what the run printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RecordError(f"{tool} is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources],
                              capture_output=True, text=True, timeout=TIMEOUT)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RecordError(f"iverilog failed on {name}: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT)
    output = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(output)
    if ran.returncode != 0 or "$finish called" not in output:
        raise RecordError(f"vvp failed on {name} (exit {ran.returncode}): {output.strip()[-400:]}")
    return output


def core_widths(header, netlist, folder):
    """Widths of the core at codes 0 and 31, and at code 0 with trim_half, at 1.8 V and 27 C."""
    widths = {}
    for label, code, half in (("first", 0, 0), ("last", LAST_CODE, 0), ("half", 0, 1)):
        found = pulse.measure(header, netlist, folder / f"core_{label}", pulse.SEARCH_VDD, pulse.SEARCH_TEMP, code, half)
        print(f"logic: core at code {code}, trim_half {half}: width {found['width'] * 1e9:.3f} ns", flush=True)
        widths[label] = found["width"]
    return widths


def main():
    header, netlist, folder = kit.bench_files("logic")
    folder.mkdir(parents=True, exist_ok=True)

    # width against code from the core
    print(f"logic: core runs at {pulse.SEARCH_VDD} V and {pulse.SEARCH_TEMP} C", flush=True)
    widths = core_widths(header, netlist, folder)
    slope, offset, half = width_line(widths["first"], widths["last"], widths["half"])
    plusargs = [f"+slope_ps={slope * 1e12:.4f}", f"+offset_ns={offset * 1e9:.5f}", f"+half_ps={half * 1e12:.4f}"]

    # self-checking search bench, then the reset test
    print("logic: search testbench in Icarus", flush=True)
    search = simulate([RTL, SEARCH_BENCH], folder / "search", "trim_sar_tb", plusargs)
    for line in search.splitlines():
        if line.startswith("FAIL"):
            print(line, flush=True)
    failures = read_count(search, "failed checks")
    print("logic: reset test in Icarus", flush=True)
    reset = simulate([RTL, RESET_BENCH], folder / "reset", "trim_sar_reset_tb")
    for line in reset.splitlines():
        if line.startswith("trim_sar_reset_tb:"):
            print(line, flush=True)
    unknowns = read_count(reset, "unknown output bits")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"width_slope_ps = {slope * 1e12:.4f}")
    print(f"width_offset_ns = {offset * 1e9:.4f}")
    print(f"width_half_ps = {half * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"logic: {error}") from None
