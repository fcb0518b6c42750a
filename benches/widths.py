#!/usr/bin/env python3
"""Pulse width at every trim code"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from ctdsm import cosim, kit, pulse  # noqa: E402
from ctdsm.measure import RecordError  # noqa: E402


def corner_value(name):
    text = os.environ.get(name)
    if not text:
        raise SystemExit(f"widths: {name} is not set; run this bench through signoff")
    return float(text)


def main():
    header, netlist, folder = kit.bench_files("widths")
    vdd, temp = corner_value("SIGNOFF_VDD"), corner_value("SIGNOFF_TEMP")
    folder.mkdir(parents=True, exist_ok=True)

    # one core run a code, trim_half low
    print(f"widths: every code with trim_half low at {vdd} V and {temp:g} C", flush=True)
    widths = []
    for code in range(2 ** pulse.BITS):
        found = pulse.measure(header, netlist, folder / f"code{code:02d}", vdd, temp, code, 0)
        widths.append(found["width"])
        print(f"widths: code {code:2d}, width {found['width'] * 1e9:.3f} ns", flush=True)

    cosim.write_widths(folder / "widths.csv", widths)
    low, high = cosim.width_steps_pct(widths)
    print(f"widths: table in {folder / 'widths.csv'}", flush=True)
    print(f"width_lsb_min_pct = {low:.4f}")
    print(f"width_lsb_max_pct = {high:.4f}")
    print(f"width_span_ns = {(widths[-1] - widths[0]) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"widths: {error}") from None
