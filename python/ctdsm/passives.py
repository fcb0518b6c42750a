"""The integrators' RC products at each corner, measured from the kit's resistors and capacitors."""

import re

from . import kit

# Rin with one C1 plate, and R2 with one C2 plate, as drawn in integ1 and integ2
RESISTORS = {"rin": "w=1.41 l=215.87", "r2": "w=0.69 l=423.5"}
CAPACITORS = {"c1": ("w=24.85 l=24.85", 8), "c2": ("w=21.77 l=21.77", 4)}
NOMINAL = {"rin": 50e3, "c1": 10e-12, "r2": 200e3, "c2": 3.844e-12}
FREQUENCY = 1e6


def deck(corner):
    lines = [f"* passives at {corner}", kit.corner_header(corner)]
    for name, size in RESISTORS.items():
        lines += [f"v{name} {name} 0 dc 1", f"x{name} {name} 0 0 sky130_fd_pr__res_high_po {size}"]
    for name, (size, _) in CAPACITORS.items():
        lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 {size}"]
    lines += [".control", "op"]
    lines += [f"print -1/i(v{name})" for name in RESISTORS]
    lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"print -imag(i(v{name}))/(2*pi*{FREQUENCY})" for name in CAPACITORS]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def measure(corner):
    """Rin, C1, R2 and C2 at one corner of kit.CORNERS, in ohms and farads."""
    output = kit.run(deck(corner))
    values = {}
    for name in RESISTORS:
        match = re.search(rf"^-1/i\(v{name}\) = (\S+)", output, re.M)
        values[name] = float(match[1]) if match else None
    for name, (_, plates) in CAPACITORS.items():
        match = re.search(rf"^-imag\(i\(v{name}\)\)/\(2\*pi\*\S+\) = (\S+)", output, re.M)
        values[name] = float(match[1]) * plates if match else None
    missing = [name for name, value in values.items() if value is None or value <= 0]
    if missing:
        raise RuntimeError(f"passives: no value for {', '.join(missing)} at {corner}")
    return values


def rc_products(corners=("slow", "tt", "fast")):
    """Rin*C1 and R2*C2 at each corner, relative to the nominal values of the design."""
    products = {}
    for corner in corners:
        values = measure(corner)
        products[corner] = {
            "int1": values["rin"] * values["c1"] / (NOMINAL["rin"] * NOMINAL["c1"]),
            "int2": values["r2"] * values["c2"] / (NOMINAL["r2"] * NOMINAL["c2"]),
            "values": values,
        }
    return products
