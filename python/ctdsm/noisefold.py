"""Input-referred noise of the first integrator, with the DAC's share counted as the loop sees it."""

import math
import re
from pathlib import Path

from .loopdesign import PERIOD, PULSE
from .measure import RecordError

DUTY = PULSE / PERIOD
SIGNAL_POWER = 0.5**2 / 2
LINE = re.compile(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$")

# Nets of dac_cell on the output current's path. A device with a terminal on one of them carries the
# output current; every other device of the cell sets or filters the gate lines, so its noise moves
# Idac of every pulse alike and is chopped by D. The nets keep their names in the extracted cell,
# where the devices do not.
OUTPUT_NETS = {"sno", "xno", "no", "spo", "xpo", "po"}

GROUPS = ("rin", "ota1", "dac_white", "dac_flicker", "bias_line", "other")


def read_parts(path):
    """{source name: input-referred rms volts} of every leaf noise source in an ngspice noise2 listing."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not 'name = value'")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: '{match[2]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise RecordError(f"{path}:{number}: {value} is not a noise voltage")
        values[match[1].lower()] = value
    if "inoise_total" in values:
        del values["inoise_total"]
    if not values:
        raise RecordError(f"{path} lists no noise sources; was the .noise run given pts_per_summary?")
    # drop every source that is a group of others, named as their common prefix
    groups = {name[:index] for name in values for index, letter in enumerate(name) if letter in "._"}
    return {name: value for name, value in values.items() if name not in groups}


def output_devices(netlist, cell="dac_cell"):
    """Lower-case names of the instances of cell that touch OUTPUT_NETS, from a SPICE netlist's text."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and lines:
            lines[-1] += words[1:]
        elif inside:
            lines.append(words)
    outputs = set()
    for words in lines:
        terminals = [word.lower() for word in words[1:] if "=" not in word][:-1]
        if OUTPUT_NETS & set(terminals):
            outputs.add(words[0].lower())
    if not outputs:
        raise RecordError(f"the netlist holds no {cell} with a device on its output nets")
    return outputs


def device_path(name):
    """Instance names from the top down, for an ngspice source such as inoise_total.m.xint1.xota.xm1.msky130...id."""
    body = re.sub(r"^inoise_total[._]", "", name)
    words = body.split(".")
    return [word for word in words[1:] if word.startswith("x")]


def group(name, outputs):
    path = device_path(name)
    flicker = name.endswith("1overf")
    if path[:2] == ["xint1", "xota"]:
        return "ota1"
    if path[:1] == ["xint1"] and len(path) > 1 and path[1].startswith("xrin"):
        return "rin"
    if path[:1] == ["xdac"] and len(path) > 1 and path[1] in outputs:
        return "dac_flicker" if flicker else "dac_white"
    if path[:1] in (["xdac"], ["xbias"], ["xreference"]):
        return "bias_line"
    return "other"


def weight(name):
    """Power weight of a group: white DAC noise at the duty, what D chops at the signal's share."""
    return {"dac_white": DUTY, "dac_flicker": DUTY**2 * SIGNAL_POWER, "bias_line": DUTY**2 * SIGNAL_POWER}.get(name, 1.0)


def fold(leaves, outputs):
    """{group: weighted rms volts} and the weighted and static totals; outputs from output_devices()."""
    power = dict.fromkeys(GROUPS, 0.0)
    static = 0.0
    groups = {name: group(name, outputs) for name in leaves}
    for name, value in leaves.items():
        power[groups[name]] += value**2
        static += value**2
    if "dac_white" not in groups.values():
        raise RecordError("no noise source of the listing belongs to a DAC output device")
    shares = {name: math.sqrt(power[name] * weight(name)) for name in GROUPS}
    total = math.sqrt(sum(value**2 for value in shares.values()))
    return shares, total, math.sqrt(static)


def worst_offset(offset_p, offset_n):
    """Largest distance of either output from VCM, whatever its sign."""
    return max(abs(offset_p), abs(offset_n))
