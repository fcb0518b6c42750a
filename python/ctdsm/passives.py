"""The integrators' RC products at each corner, measured from the kit's resistors and capacitors."""

import re
from pathlib import Path

from . import kit

CELLS = Path(__file__).resolve().parents[2] / "cells"

# the p-side instances of each part: Rin and R2 alone, C1 and C2 as numbered plates
RESISTORS = {"rin": ("integ1", "XRINP"), "r2": ("integ2", "XR2P")}
CAPACITORS = {"c1": ("integ1", "XC1P"), "c2": ("integ2", "XC2P")}
NOMINAL = {"rin": 50e3, "c1": 10e-12, "r2": 200e3, "c2": 3.844e-12}
FREQUENCY = 1e6


def instances(path):
    """Each subcircuit instance of a cell file as (name, model, parameters), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"passives: {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append((words[0].upper(), positional[-1].lower(), parameters))
    return found


def _size(path, name, model, parameters):
    extra = set(parameters) - {"w", "l"}
    if extra:
        raise RuntimeError(f"passives: {name} in {path} has {', '.join(sorted(extra))}; only W and L are read")
    size = {}
    for key in ("w", "l"):
        try:
            size[key] = float(parameters[key])
        except (KeyError, ValueError):
            raise RuntimeError(f"passives: {name} in {path} has no plain number for {key.upper()}") from None
        if size[key] <= 0:
            raise RuntimeError(f"passives: {name} in {path} has {key.upper()} = {size[key]:g}")
    return {"model": model, **size}


def sizes(cells=CELLS):
    """Model, W and L (um) of Rin, C1, R2 and C2 as the cells draw them, with the plates of each capacitor a side."""
    cells = Path(cells)
    found = {}
    for name, (cell, instance) in RESISTORS.items():
        path = cells / f"{cell}.spice"
        matches = [entry for entry in instances(path) if entry[0] == instance]
        if len(matches) != 1:
            raise RuntimeError(f"passives: {path} has {len(matches)} instances {instance}, not one")
        found[name] = _size(path, *matches[0]) | {"count": 1}
    for name, (cell, prefix) in CAPACITORS.items():
        path = cells / f"{cell}.spice"
        plates = [_size(path, *entry) for entry in instances(path) if re.fullmatch(rf"{prefix}\d+", entry[0])]
        if not plates:
            raise RuntimeError(f"passives: {path} has no plates {prefix}1, {prefix}2 ...")
        if any(plate != plates[0] for plate in plates):
            raise RuntimeError(f"passives: the plates {prefix}* in {path} differ, and only equal plates are measured")
        found[name] = plates[0] | {"count": len(plates)}
    return found


def deck(corner, cells=CELLS):
    parts = sizes(cells)
    lines = [f"* passives at {corner}", kit.corner_header(corner)]
    for name in RESISTORS:
        part = parts[name]
        lines += [f"v{name} {name} 0 dc 1", f"x{name} {name} 0 0 {part['model']} w={part['w']:.12g} l={part['l']:.12g}"]
    for name in CAPACITORS:
        part = parts[name]
        lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 {part['model']} w={part['w']:.12g} l={part['l']:.12g}"]
    lines += [".control", "op"]
    lines += [f"print -1/i(v{name})" for name in RESISTORS]
    lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"print -imag(i(v{name}))/(2*pi*{FREQUENCY})" for name in CAPACITORS]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def measure(corner, cells=CELLS):
    """Rin, C1, R2 and C2 at one corner of kit.CORNERS, in ohms and farads, with C1 and C2 summed over their plates."""
    counts = {name: part["count"] for name, part in sizes(cells).items()}
    output = kit.run(deck(corner, cells))
    values = {}
    for name in RESISTORS:
        match = re.search(rf"^-1/i\(v{name}\) = (\S+)", output, re.M)
        values[name] = float(match[1]) if match else None
    for name in CAPACITORS:
        match = re.search(rf"^-imag\(i\(v{name}\)\)/\(2\*pi\*\S+\) = (\S+)", output, re.M)
        values[name] = float(match[1]) * counts[name] if match else None
    missing = [name for name, value in values.items() if value is None or value <= 0]
    if missing:
        raise RuntimeError(f"passives: no value for {', '.join(missing)} at {corner}")
    return values


def rc_products(corners=("slow", "tt", "fast"), cells=CELLS):
    """Rin*C1 and R2*C2 at each corner, relative to the nominal values of the design."""
    products = {}
    for corner in corners:
        values = measure(corner, cells)
        products[corner] = {
            "int1": values["rin"] * values["c1"] / (NOMINAL["rin"] * NOMINAL["c1"]),
            "int2": values["r2"] * values["c2"] / (NOMINAL["r2"] * NOMINAL["c2"]),
            "values": values,
        }
    return products
