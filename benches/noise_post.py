#!/usr/bin/env python3
"""Noise bench shares"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from ctdsm import noisefold  # noqa: E402
from ctdsm.measure import RecordError  # noqa: E402

LIMIT_MV = 20.0


def offsets(log):
    text = Path(log).read_text() if Path(log).is_file() else ""
    found = {name: float(value) for name, value in re.findall(r"(?m)^(offset_[pn]_mv|servo_mv)\s*=\s*(\S+)", text)}
    if len(found) != 3:
        raise RecordError(f"{log} does not give offset_p_mv, offset_n_mv and servo_mv")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = offsets(folder / "run.log")
    worst = noisefold.worst_offset(found["offset_p_mv"], found["offset_n_mv"])
    print(f"out_offset_mv = {worst:.4g}")
    if worst > LIMIT_MV:
        raise SystemExit(f"noise: the outputs sit {worst:.1f} mV from VCM with the DAC on, more than {LIMIT_MV} mV, "
                         "so the integrator is not in its loop and the noise is not its own")

    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise RecordError(f"{netlist} is missing")
    outputs = noisefold.output_devices(netlist.read_text())
    shares, total, static = noisefold.fold(noisefold.read_parts(folder / "noise_parts.txt"), outputs)
    print(f"dac_duty = {noisefold.DUTY:.5f}")
    for name, value in shares.items():
        print(f"vn_{name}_uvrms = {value * 1e6:.4g}")
    print(f"vn_static_uvrms = {static * 1e6:.4g}")
    print(f"vn_in_uvrms = {total * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"noise: {error}") from None
